import pathlib
import subprocess
import unittest

import numpy
from scipy import integrate

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = [(k, osr) for k in (1.0, 0.9, 0.5, 1.1) for osr in (1, 2, 4, 8, 16, 32, 64.5)]


def tcl(script):
    # tclsh reading standard input goes on after an error and exits 0, so the
    # script carries its own exit status.
    program = (f"lappend auto_path {{{ROOT / 'bazis'}}}\npackage require bazis\n"
               f"if {{[catch {{{script}}} message]}} {{ puts stderr $message; exit 1 }}\n")
    result = subprocess.run(["tclsh"], input=program, capture_output=True, text=True, check=False)
    return result


def tcl_inband(cases):
    lines = "\n".join(f"puts [bazis::budget::ntf_inband {k} {osr}]" for k, osr in cases)
    result = tcl(lines)
    if result.returncode != 0:
        raise RuntimeError(result.stderr)
    values = [float(line) for line in result.stdout.split()]
    if len(values) != len(cases):
        raise RuntimeError(f"tclsh printed {len(values)} values for {len(cases)} cases")
    return values


def numpy_inband(k, osr):
    def density(angle):
        return numpy.abs(1 - k * numpy.exp(-1j * angle)) ** 2

    power, _ = integrate.quad(density, 0, numpy.pi / osr, epsabs=1e-14, epsrel=1e-12)
    return power / numpy.pi


def decibels(ratio):
    return 10 * numpy.log10(ratio)


class InBandNoise(unittest.TestCase):
    def test_model_against_numpy(self):
        differences = []
        for (k, osr), model in zip(CASES, tcl_inband(CASES)):
            difference = abs(decibels(model) - decibels(numpy_inband(k, osr)))
            differences.append(difference)
            with self.subTest(k=k, osr=osr):
                self.assertLess(difference, 0.1)
        print(f"ntf in-band noise over {len(CASES)} cases: largest difference {max(differences):.2e} dB")

    def test_baseline(self):
        (model,) = tcl_inband([(1, 8)])
        reference = numpy_inband(1, 8)
        print(f"ntf in-band noise at OSR 8: model {decibels(model):.3f} dB, numpy {decibels(reference):.3f} dB")
        self.assertAlmostEqual(decibels(reference), -21.95, places=2)

    def test_closed_form_at_high_osr(self):
        for osr in (16, 32, 64):
            with self.subTest(osr=osr):
                closed = numpy.pi ** 2 / (3 * osr ** 3)
                self.assertLess(abs(decibels(closed) - decibels(numpy_inband(1, osr))), 0.1)

    def test_closed_form_of_the_model(self):
        result = tcl("puts [bazis::budget::ntf_inband_closed 8]")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(result.stdout), numpy.pi ** 2 / (3 * 8 ** 3), places=12)

    def test_osr_below_one_fails(self):
        result = tcl("puts [bazis::budget::ntf_inband 1 0.999]")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("below 1", result.stderr)

    def test_garbled_k_fails(self):
        result = tcl("puts [bazis::budget::ntf_inband one 8]")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)


if __name__ == "__main__":
    unittest.main()
