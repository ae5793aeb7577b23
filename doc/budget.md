# Budget equations

bazis/budget.tcl holds the budget equations of the residue stage that do not need sizes yet. `bazis budget` evaluates them at the baseline of "BAZIS residue stage architecture", section "Budgets", and prints the table below. Any input can be changed on the command line, for example `bin/bazis budget --x_fF 400 --bridge_units 3`.

## Equations

| budget | equation | fails when |
|---|---|---|
| kT/C of the first-stage DAC | v_n = sqrt(2kT / C_dac1), differential | C_dac1 is not positive, or the temperature lies below absolute zero |
| residue gain | G, 2^5/G and G/2^5 | G is not a whole divisor of 2^5 |
| bridge attenuation | a = C_d C_b / ((C_d + C_Y)(C_b + C_X) + C_b C_X) | a capacitor is not positive, or C_Y is negative |
| bridge solve | C_d = a (C_Y (C_b + C_X) + C_b C_X) / (C_b - a (C_b + C_X)), C_b in whole units | C_b ≤ a C_X / (1 - a), where no positive C_d exists |
| NTF | NTF(z) = 1 - k z^-1, in-band power (1/π) ∫ from 0 to π/OSR of \|NTF\|² dω against flat noise, by Simpson's rule over 2000 intervals | OSR is below 1 |
| NTF, closed form | π² / (3 OSR³), the small-angle form for k = 1 | OSR is below 1 |
| Schreier FoM | SNDR + 10 log10(BW / P) | BW or P is not positive |
| Walden FoM | P / (2^ENOB · 2 BW), ENOB = (SNDR - 1.76) / 6.02 | BW or P is not positive |

Every input must be a number, and a zero or negative capacitance, bandwidth or power fails with the name of the input. The bridge also reports the least whole number of units of C_b that leaves a positive C_d.

## Baseline

The inputs are those of that section: C_u = 50 fF, C_dac1 = 16 C_u at 27 °C, G = 4, C_b = 2 C_u, C_X = 370 fF as the first alc_bank extracts it at tt, C_Y = 0, k = 1 at OSR 8, and the reference's 77.1 dB SNDR, 12.5 MHz bandwidth and 4.5 mW. `bin/bazis budget` gives

| budget | value | unit | for |
|---|---|---|---|
| kT/C of the first-stage DAC | 101.8 | uV rms | C_dac1 = 16 x 50 fF at 27 C, differential |
| residue gain G | 4 |  |  |
| reference matching 2^5/G | 8 |  |  |
| attenuation G/2^5 | 0.125 |  | the target a of the bridge |
| least C_b | 2 | C_u | for a positive C_d with C_X = 370 fF |
| bridge C_d | 112.1 | fF | 2.24 C_u, with C_b = 2 C_u, C_X = 370 fF, C_Y = 0 fF |
| bridge a | 0.12500 |  | a(C_b, C_d, C_X, C_Y) at that C_d |
| NTF in-band noise, numerical | -21.95 | dB | NTF = 1 - 1 z^-1 at OSR 8, against flat |
| NTF in-band noise, closed form | -21.92 | dB | pi^2/(3 OSR^3), for k = 1 |
| Schreier FoM | 171.5 | dB | SNDR 77.1 dB, BW 12.5 MHz, P 4.5 mW |
| Walden FoM | 30.8 | fJ/step | the same figures |

With C_X = 370 fF one unit of C_b can't reach a = 1/8 at all, because C_b must exceed C_X/7 = 52.9 fF. Two units need C_d = 112 fF, a little below the 114.4 fF of the two C_d halves drawn now. C_Y of the extracted bank raises C_d further, and `bazis size` will read both parasitics from the extraction.

## Second opinions

| figure | second opinion | test | agreement |
|---|---|---|---|
| kT/C | integrated output noise of a differential RC sampler in ngspice .noise, 800 fF at 27 °C and 200 fF at 85 °C | tests/sim/budget.test, 2 % allowed | 0.03 % at both |
| a | .ac of the bridge network at 1 MHz, with C_Y of 0 and 8 fF | tests/sim/budget.test, 0.5 % allowed | to the six digits that ngspice prints |
| a without C_Y | the same .ac with 8 fF on Y | tests/sim/budget.test, which must see it fail | 4.0 % off |
| NTF in-band noise | scipy quad of \|1 - k e^(-jω)\|² for k of 0.5, 0.9, 1 and 1.1 and OSR of 1 to 64.5 | tests/python/test_ntf.py, 0.1 dB allowed | 1.5e-14 dB at most over 28 cases |
| Schreier and Walden FoM | the reference's 171.5 dB, and a hand calculation of 30.75 fJ | tests/budget.test | to the printed digits |
| kT/C, a, C_d and the NTF at chosen points | hand calculations and the exact integral 2/OSR - (2/π) sin(π/OSR) for k = 1 | tests/budget.test | to 1e-9 |

The figures of the agreement column are those that the second-opinions and python-checks stages of `make check` print on their `budget` and `ntf` lines, from the run on the commit that added the budget code.

## Not built yet

The feedback factor, settling, noise, transconductance, supply current and area budgets need the sizes and the extracted loads of `bazis size`, and stand in signoff/pending until then.
