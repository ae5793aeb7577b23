Design review table
===================

BAZIS sizes the residue stage of a 0-1 MASH converter on a pipelined SAR in
sky130A at 1.4 V. The stage is a gain-boosted cascode amplifier with G = 4, its
alternate loading capacitor (ALC) bank and a StrongARM comparator. We have
built four cells, alc_bank, residue_amp, gates and residue_stage, each with
its schematic and its layout, and sign-off runs all four through DRC, LVS
and extraction. On the extracted netlists the benches measure the bank's
attenuation and k_ratio, the open-loop gain, the supply current with the
error that one cycle adds, the settling, the sampled noise, S through the
conversion swing and the phase gating, at five corners. ``bazis gmid``,
``bazis size``, ``bazis predict`` and ``bazis compare`` model the amplifier
and hold it against the run. The comparator, the coupling bench with its
Monte Carlo runs, the hand-over views and the modulator are not built, and
every part that is not built or not met is a row of signoff/pending.

The table lists the findings R1 to R35 of "Design review of the residue
stage plan", three further cases, S1 to S3, from a second review, which
we give in our own words, and S4 from our own runs. R13 to R21 come from the round after the first
block, and R22 to R35 from the round after the laid-out stage. The fixes of
R1 to R35 are those now in "BAZIS residue stage architecture", and the
severities are the review's. We rate S1 to S3 medium and S4 high.
The last column names the test, row or run that covers each case in this
project, or the pending part that will.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - R1. The input common mode cannot bias the pair
     - With vcm at 0.60 V and the tail at 0.15 V the lvt pair sees VGS = 0.45 V
       and carries almost no current, so 135 uA needs millimetres of width and
       no width works at ss_cold. A gm/ID of 12 to 15 needs the gate between
       0.80 and 1.03 V over the corners with the source at 0.18 V.
     - high
     - A replica of the input device and tail makes vcm and the booster
       references, so the stack tracks process and temperature. ``bazis size``
       fails when a stacked VDS falls below VDSsat plus 50 mV at any corner.
     - residue_amp makes vcm with a replica of the input device, and its
       openloop bench runs at five corners. ``bazis headroom`` reads the
       sign-off run's operating points and fails when a device without a
       booster keeps less than 10 mV (R21 replaced the 50 mV rule). Not built
       yet: the settle bench.

   * - R2. Transmission gates have a dead band at ss_cold
     - A gate of nfet 4/0.15 um and pfet 8/0.35 um at 0.70 V rises from 2.2 kΩ
       at tt to 20 kΩ at ss_cold. Two of them in the feedback branch add a 1.9
       to 3.9 ns pole to a loop with τ = 1.74 ns, and the load capacitor, charged through two
       switches outside the loop, still holds 0.65 % error at 15 ns.
     - high
     - We size the switches at ss_cold and carry their R and C in the
       settling, beta and attenuation budgets. S and P_s sit at vcm with
       PMOS-only switches, and settling is read on the load capacitor when φ2
       falls.
     - tests/sim/switch.test holds the switch table of ``bazis size`` against
       a separate .op run of the drawn plate switch at 0.854 V and tt, 3.2 % apart.
       Not built yet: the settle bench on the extracted residue_stage at
       ss_cold.

   * - R3. The amplifier runs open loop through φ1 and rails
     - With S at vcm and nothing on vout in φ1, each output sits at A0 times
       the offset, and at 66 dB an offset of 0.25 mV already moves it by 0.5 V
       against a pair sigma of about 2.4 mV. Real dice start φ2 from the rails
       with saturated boosters, which a settle bench with zero offset never
       shows.
     - high
     - voutp is shorted to voutn during φ1 and the booster outputs are
       clamped. The settle bench runs a cycle with the opposite full-scale
       output before the measured step.
     - benches/settle.sp runs that cycle on the stage schematic. Not built
       yet: its own run over Monte Carlo seeds.

   * - R4. The switched-capacitor CMFB leaves DC benches without an operating
       point
     - With φ2 held the CMFB is never refreshed, so in .op its control node is
       set by leakage and gmin. A 1 % current mismatch then moves the output
       common mode by volts, and gain and noise are measured on a railed
       stage.
     - high
     - The control node is the port cmfb, held by an ideal servo in DC
       benches, and transient benches start from a settled state. Every bench
       prints the output common mode and fails its run when it is more than
       10 mV from vocm.
     - residue_amp brings cmfb out as a port, and benches/openloop.sp holds it
       with a servo. Its post step fails the run when the output common mode
       lies more than 10 mV from vocm, and tests/run/openloop_servo.test runs
       the bench without the servo and must see it fail. benches/noise.sp
       holds cmfb the same way, and its post step makes the same check.

   * - R5. Tied role clocks pass the coupling row
     - When k was taken as the ratio of the X LSBs of two cycles, tied roles
       made both LSBs come from one capacitor. The ratio was then 1, and
       k = k_v = 0.997 passed.
     - high
     - k is measured end to end, from a DAC2 step in the conversion of cycle n
       to the change on X after φ2 of cycle n+1, so tied roles give k near 0.
       The fault drives both role selects from one net, which is a legal
       circuit and no short between drivers.
     - Not built yet: the coupling bench, and the alc_tied fault against
       spec:coupling.

   * - R6. The quarter-width booster fault may not fail the gain row
     - Booster gain stays near the intrinsic gain of its devices, so a device
       at a quarter of its width costs only 0.6 to 2.3 dB of stage gain. A
       design with more margin than that passes with the patch in.
     - medium
     - The gain row takes the lowest gain at differential outputs of 0 and
       ±0.6 V, and the patch hits the booster device that pulls an input drain
       towards triode. ``bazis predict`` states the expected drop, and if the
       patched block still clears 66 dB at every corner the fault stays a
       listed miss.
     - The openloop bench takes the lowest gain at 0 and ±0.6 V. ``bazis
       predict`` states that the quarter-width sense device of the NMOS-cascode
       booster pulls the input drains 102 to 143 mV down, below the 0.1 V the
       tables reach, so a large drop is expected. The booster_quarter fault
       patches that device in the amplifier's netlist, from which the layout
       is drawn, so LVS passes with it. On the extracted amplifier the patched
       block still keeps 67.6 dB at ff_hot to 79.7 dB at ff_cold, so the fault
       stays listed as a miss in signoff/pending and the design is not
       weakened to catch it. The predicted drop did not happen, and the
       model's drain shift is not yet checked against the bench.

   * - R7. Neither first booster candidate drives the NMOS cascode
     - A plain PMOS-input booster sensing 0.3 V tops out at 0.6 to 0.92 V,
       while the cascode gate needs 0.83 to 1.06 V. The nfet_03v3_nvt models
       load only up to L = 0.9 um, where gm/gds is about 20.
     - medium
     - A study with numbers chooses between a folded PMOS-input booster and an
       nfet_03v3_nvt-input booster. Sweeps of nvt stay at L of 0.5 to 0.9 um.
     - ``bazis gmid`` sweeps nvt at L of 0.5 to 0.9 um. tests/gmid.test fails a
       request at 0.95 um before ngspice starts, and tests/sim/gmid.test fails
       a deck at 0.95 um on its log with the device and length named. The
       booster study in doc/booster_study.md keeps the folded PMOS-input
       booster, which gives 6 to 12 dB more booster gain than the nvt-input
       one at the same current.

   * - R8. The noise budget used half the excess noise factor
     - The first budget implied F = 1.27, while .noise gives 1.8 to 2.0 for
       nfet_01v8_lvt and 0.75 for pfet_01v8_lvt. A closed-loop half circuit
       then reaches 98 uV at tt and 121 uV at ss 125 °C before switches,
       boosters and bias.
     - high
     - The tool reads F from .noise at each table point. The effective load
       grows to about 760 fF and gm to about 2.2 mS each side, the φ1 output
       short leaves room for τ ≤ 2.0 ns, and the hot corners move to 85 °C.
     - The tables carry F from .noise at every point (1.2 to 2.1 for
       nfet_01v8_lvt and 0.4 to 1.0 for pfet_01v8_lvt over the design
       region). The noise bench on the stage schematic reads 316 to 493 uV,
       where the boosters and cascodes, which the budget leaves out, add
       most of it; the row stands in signoff/pending. Not built yet:
       ``bazis compare`` of the predicted noise.

   * - R9. The supply current does not close
     - A PMOS-cascode booster needs about 31 uA to drive a 400 fF cascode gate
       at the loop bandwidth, and the gating draws 15 to 25 uA. With the
       changes of R8 the total came to about 425 uA against 400 uA.
     - medium
     - One differential booster per cascode type, sized from the gate
       capacitance of its cascode, brings the budget to 290 + 40 + 20 + 15 =
       365 uA with a margin of 9 %. ``bazis size`` checks noise, settling,
       current and headroom together and fails when they can't all be met.
     - ``bazis size`` checks gain, settling, noise and current together, and
       tests/amplifier.test runs it with a current limit of 300 uA, which must
       fail with its figures. The current bench runs the stage schematic
       at five corners and draws 312 to 327 uA at three of them. Its runs at
       ss_cold and ff_hot fail the common-mode check and stand in
       signoff/pending.

   * - R10. Monte Carlo in CI was under-costed
     - Each ngspice process spends 9 s loading the sky130A models, and a 400 ns
       transient of 250 devices takes 16 s. Ninety coupling runs at three
       corners then take about 19 minutes on two cores, and with the faults
       CI overruns 60 minutes.
     - medium
     - CI runs 30 Monte Carlo samples at tt and make mc runs 300, while the
       coupling row covers all five corners with a transient cut to the cycles
       that k and k' need. CI regenerates one gm/ID table and prints stage
       times measured on two cores.
     - Not built yet: the Monte Carlo row and the coupling bench, whose stage
       times the CI log will print.

   * - R11. The bridge equation left out node Y and most of C_X,par
     - The bottom plate of the load capacitor alone exceeds the 10 fF allowed
       for C_X,par. With 30 fF on X and 8 fF on Y, the first C_b gives
       a = 0.109 instead of 0.125, which is 13 % low.
     - low
     - We use a = C_d C_b / ((C_d + C_Y)(C_b + C_X) + C_b C_X) with extracted
       parasitics, keep C_b in whole units and solve for C_d. This moves the
       E_H leakage and not k.
     - The bank rows a12_p, an1_p, a12_n and an1_n on the extracted alc_bank
       at five corners, which tests/run/bank_hand.test compares with a hand
       calculation from the drawn unit counts and the extracted parasitics.
       They miss 0.125, because the switches and wiring on X bring C_X well
       above the 4 C_u + 30 fF of the budget, and stand in signoff/pending.
       Not built yet: the .ac run against the a of ``bazis budget``.

   * - R12. Switch leakage moves X during the hold at the hot corner
     - At ff 125 °C the off PMOS of an 8 um output switch leaks 87 to 277 nA
       into X. Over the 33 ns conversion that moves X by 11 to 37 mV, up to one
       second-stage LSB.
     - medium
     - The hot corner is 85 °C, and switch lengths and types are chosen with
       the ff_hot leakage in the budget. The coupling bench holds X for the
       whole conversion.
     - Not built yet: the coupling bench at ff_hot.

   * - R13. The output and hold gates stall in their dead band at ss_cold
     - The gate of nfet 4/0.15 um and pfet 8/0.35 um measures 21.4 kΩ at 0.7 V
       at ss, -40 °C. A +260 mV output parks one side at 0.69 V, and X is
       still 7.5 % off at 15 ns. Width does not cure it, because it multiplies
       the capacitance on X.
     - high
     - A clock booster inside the block drives the NMOS gates of the output,
       hold and short switches to about 1.8 V, with no device seeing more than
       1.8 V.
     - The settling model of ``bazis size`` measures the output gate with its
       NMOS gate at 1.8 V: 249 Ω to 1.15 kΩ over 0.52 to 1.12 V at ss_cold.
       The gates leaf boosts the short, output and hold lines with peaks of
       1.68 to 1.75 V, and the rows boost_gate and boost_device hold every
       booster device and line at or below 1.8 V at five corners on the
       schematic. Mid-phase the lines sit at 1.43 to 1.57 V, and loadn1 lower
       at the cold corners (bazis:gates:boost_level in signoff/pending).
       The settle bench's second case ends with one side near 0.69 V and
       leaves 0.03 % on X at ss_cold on the stage schematic, where it left
       3.6 % before the booster.

   * - R14. The gain at the ends of the swing needs boosters of about 40 dB
     - With about 0.15 V across each stacked device at the ends of the ±0.3 V
       swing, pfet_01v8_lvt has a gm/gds of 2 to 10 and nfet_01v8_lvt of 7 to
       25, so the unboosted stack gives about 19 V/V.
     - medium
     - ``bazis size`` reads gm/gds at each device's VDS at the ends of the
       swing, picks L for each role and sizes the boosters for the gain that
       remains.
     - The gm/ID tables have VDS of 0.1 to 0.3 V in steps of 25 to 50 mV, and
       doc/gmid/figures.md gives gm/gds at 0.15 V. The openloop bench takes
       the lowest gain at 0 and ±0.6 V with the common mode held, and the
       extracted residue_amp holds 69.6 dB or more at every corner.
       ``bazis size`` picks the lengths from gm/gds at the ends of the swing.

   * - R15. A temperature set by ``option temp`` is lost after ``reset``
     - In an ngspice 45 control block, ``option temp=-40`` followed by
       ``reset`` runs the next analysis at 27 °C, and a cold or hot table made
       this way looks plausible.
     - high
     - The temperature is set with .temp in the deck, and the tool fails when
       a "TEMP" line of the log differs from the corner's.
     - ``bazis gmid`` checks every temperature line of each log.
       tests/sim/gmid.test runs a deck that loses its temperature after
       ``reset`` and must see it fail, and tests/gmid.test does the same on
       written logs. The post step of every bench, the switch run of
       ``bazis size``, ``bazis headroom`` and the booster study check the
       temperature lines of their logs against the corner, and
       tests/bench.test feeds the post step a written log that fell back to
       27 °C after a reset.

   * - R16. fT from the operating-point listing is 1.6 times too high
     - For nfet_01v8_lvt at L = 0.15 um and gm/ID 15, gm/(2π cgg) from the .op
       listing gives 45 GHz where the short-circuit current gain of an .ac run
       falls to one at 28 GHz, because the listing's cgg has no overlap or
       fringe part.
     - medium
     - The tables take fT with those parts included, and its second opinion
       is an .ac run.
     - The tables read Cgg and Cdg from the gate and drain currents of an .ac
       run. tests/sim/gmid.test holds fT of one point of each device against
       the unity gain of an .ac sweep within 10 %, and must see the listing's
       fT of the short nfet fail the same comparison.

   * - R17. The pair cannot reach gm/ID of 20 at the hot corners
     - At ss 85 °C, gm/ID of 20 needs about 1 to 2 mm of width per device and
       600 fF of gate on S, while the built bank already puts 113 to 143 fF on
       S against the 143 fF that β = 0.175 allows.
     - low
     - The pair stays at or below gm/ID of about 18 at ss_hot, and C_S,par is
       read from the extracted bank plus the pair's gate.
     - ``bazis size`` keeps the pair at gm/ID of 18 or less and adds the pair's
       gate to C_S,par from the extracted bank. It reaches 348 uA predicted.
       The current row is met on the stage schematic at five corners, 335 to
       373 uA, once the CMFB reference follows the branch current, and stands
       in signoff/pending until the stage is laid out.

   * - R18. The area budget ignored the built bank
     - The first budget put the whole block near 12,000 um2, while the bank
       alone takes 14,537 um2.
     - low
     - The area budget starts from the extracted bank, and ``bazis budget``
       fails above the 30,000 um2 of the area row.
     - ``bazis predict`` adds an estimate of the amplifier to the extracted
       bank and gives 22,192 um2 with the redrawn bank. Not built yet: the phase gating and the
       clock booster in that estimate, and the area row on residue_stage.

   * - R19. Settling at the hot corners does not close at about 345 uA
     - A probe with ideal switches settles to 0.037 % at tt but to 0.17 % at
       ss_hot and 0.27 % at ff_hot, because the pair's gm falls by about 20 %
       when hot.
     - high
     - The load, not the current, is the lever. ``bazis size`` takes the load
       from the extracted bank and reports the current that settling needs at
       the hot corners, and nothing is eased where it exceeds 400 uA.
     - ``bazis size`` takes the load from the extracted bank and predicts
       0.029 % at ss_hot and 0.085 % at ff_hot at 348 uA. The stage
       schematic, with the redrawn bank and the clock booster, settles to
       2.24 % at ss_hot and 1.99 % at ff_hot. Both rows stand in
       signoff/pending.

   * - R20. The S-side plate switches sit in the feedback loop at 3 to 12 kΩ
     - The PMOS plate switch of alc_bank (4/0.35 um) puts a pole at 180 to
       280 MHz into a loop that crosses over near 75 MHz. The bank bench
       forces vout and never closes the loop, so it can't see this.
     - high
     - Every switch in the feedback path is sized inside the settling model of
       ``bazis size``, with its resistance and capacitance at every corner.
     - The settling model of ``bazis size`` has the plate and output switches
       as a second pole, measured by ngspice at every corner on the widths
       that the bank's schematic draws. It asked for the plate switch at 1.5
       times the first bank's width, and the redrawn bank has it (PMOS 6/0.35
       um). tests/amplifier.test places that pole just past the crossover
       and must see 0.1 % missed. The settle bench on the stage schematic
       misses 0.1 % and stands in signoff/pending.

   * - R21. The 50 mV headroom rule cannot hold at the hot corners
     - At ff_hot the PMOS cascode sits 36 mV into triode at the ends of the
       swing while the boosted gain still reaches 67.4 dB.
     - medium
     - ``bazis size`` reports VDS - VDSAT of every stacked device. It fails
       when an unboosted device keeps less than 10 mV, and judges the boosted
       cascodes by the gain at the ends of the swing.
     - doc/residue_amp.md gives the margins read from the schematic's
       operating points at ±0.6 V: the unboosted devices keep 20 mV or more at
       every corner, and the PMOS cascode runs in triode with the gain row
       still met. ``bazis headroom`` prints these margins from the decks of
       the sign-off run. Not built yet: headroom inside the model of
       ``bazis size``.

   * - R22. The role latch flips after φ2 rises, and S loses its charge
     - On the extracted gates at tt the role latch flips 0.58 ns after φ2
       rises, and the S-plate switch of the old feedback capacitor conducts
       under the stale role for about 1 ns and takes 72 fC of differential
       charge out of S. The 600 mV case of the settle bench ends at 259 mV.
     - high
     - The order of the hand-over is kept by logic: every φ2 enable of an
       S-plate or output switch waits for a settled role latch and for the
       old role's load lines.
     - gating_swap, gating_order and gating_stale on the extracted gates at
       five corners, and the settle bench on the extracted stage, whose 600
       and 260 mV cases now end within 0.1 % of their steps at every
       corner (doc/residue_stage.md). The output common mode 15 ns into
       φ2 still voids that bench at four corners (residue:spec:settling).
       tests/robust holds the order with 1 ns of RC after the role latch
       and before the booster of an old load line.

   * - R23. The output drift is the ALC carry integrating a per-cycle error
     - A bench with DAC2 held still has no quantiser, so the held charge
       carries each cycle's error into the next with a coefficient near 1.
       The outputs of the current bench drifted 61 to 242 mV apart over
       sixteen cycles, which the notes read as a drift of the layout.
     - high
     - Benches that run many cycles force X to vocm in every φ1, and the
       error that one cycle adds is a row of its own.
     - benches/current.sp, settle.sp and s_swing.sp force X and the
       plate that holds it to vocm in every φ1. The rows cycle_error
       (18.75 mV at the output) and cycle_error_input (4.69 mV over G) read
       3.14 to 4.60 mV at the output on the extracted stage at five corners,
       and doc/residue_stage.md derives the limit from the second stage's
       redundancy. tests/run/cycle_hand.test works the difference of the two
       roles at tt from the extracted wiring, 2.09 mV against 1.58 mV on
       the bench; each role alone is a listed miss. The coupling bench,
       which measures the carry itself, is not built.

   * - R24. The boosters slew and ring at the swing ends
     - Settling on the stage schematic is 0.23 to 2.25 %. The references
       follow the poly resistor corner, the PMOS cascode runs 42 to 199 mV
       into triode at ±0.6 V, and boosters of about 27 uS into 0.3 pF leave
       a slow doublet.
     - high
     - References from device replicas, boosters whose unity gain lies
       above the closed-loop bandwidth, and the doublet and the booster
       slewing in the settling model.
     - Not built yet. The settling row and bazis:predict:settling stand in
       signoff/pending.

   * - R25. The noise row needs the load at its settling limit and boosters that add little
     - The stage schematic gives 302 to 485 uV at the outputs against
       120 uV, the folding sinks of the NMOS-cascode boosters give more
       output noise than the pair, and the model read 0.26 to 0.43 of the
       noise.
     - high
     - The noise model counts every contributor with its transfer to the
       input, the load is raised to the settling limit, and ``bazis size``
       prints noise against supply current.
     - tests/run/noise_hand.test holds the thermal noise of the pair and
       its sources across the load capacitor at ss_hot against
       2 kT F / (G² β² gm τ) with every factor read from the same run. The
       model of every contributor and the trade curve are not built, and
       the noise row and bazis:predict:noise stand in signoff/pending.

   * - R26. A pair without a tail starves the bank's PMOS switches
     - Without the tail vcm falls to 0.58 to 0.74 V, where the PMOS S
       switches measure 7.5 kΩ at ss_hot and 20 to 40 kΩ at ss_cold.
     - medium
     - The pair keeps its tail with this bank.
     - residue_amp keeps its tail. The settle row at ss_cold and ss_hot
       stands in signoff/pending, and ``bazis headroom`` prints the margins.

   * - R27. The layout method cannot meet the area row
     - The laid-out stage takes 53,879 um2 against 30,000 um2, the bank
       fills 14 % of its area with MIM, and the router spends most of
       residue_amp and gates on channels.
     - high
     - Targets of 8,000 um2 for the bank, 6,000 um2 for the amplifier,
       2,000 um2 for the gating and 20,000 um2 for the stage, with abutted
       rows and mirror-image halves.
     - Not built yet. The area row stands in signoff/pending.

   * - R28. CI is at its limit before the coupling bench exists
     - CI took 59 minutes on two cores, 49 of them in the sign-off, with
       the extracted settle decks at about 8 minutes each.
     - high
     - One transient per settle case, a saved warm-up only where it is
       shown to reproduce the warm-up, fixed maximum steps and the stage
       times of CI held against the budget.
     - Each settle case and the s_swing bench run as one transient with a
       fixed maximum step of 0.05 ns and reltol at 1e-4, and
       tests/forms/forms.test holds them against their two-run forms on
       the schematic at tt within 0.01 mV. make check prints the time of
       each stage, and .ci/run lists them. No saved warm-up is used.

   * - R29. A settled role cannot be read from complementary latch outputs
     - A latch that has not started to flip still shows complementary
       outputs, so with 1 ns of extra delay the S-plate switch of the old
       feedback capacitor closes under the stale role, and a sel that
       repeats stops the output switch.
     - high
     - Each role-dependent φ2 line waits for the latch window to close and
       for the latch to agree with sel, and the output switch is split per
       capacitor.
     - The order bench runs sel 0.05 and 0.95 ns after φ1 falls and four
       hand-overs without a swap at five corners on extraction, and
       tests/robust the 1 ns of RC after the role latch. The noise bench
       prints the switches of the feedback capacitor at its operating
       point, which tests/run/noise_switches.test holds. The tied-role
       fault waits for the coupling bench (bazis:fault:alc_tied).

   * - R30. The old load line is still late
     - The old load line falls 0.4 to 0.7 ns after φ2 on the extracted
       gates, so DAC2 can move the held charge and the feedback path closes
       0.6 to 1.4 ns into φ2.
     - high
     - The old load lines released by a short path from the fall of φ1, a
       gating row for it, DAC2 reset at t_iso, and the delay taken off the
       15 ns in ``bazis size``.
     - gating_release and gating_closing on the extracted gates at five
       corners, with t_iso printed as gating.isolate_ns (doc/gates.md).
       The closing misses its 1.2 ns (signoff/pending), the settling model
       does not yet take the delay (bazis:budget:settling), and the
       coupling bench is bazis:bench:coupling.

   * - R31. A booster at the closed-loop bandwidth leaves a near-double pole
     - With r = ω_ub / ω_cl = 1 the two closed-loop poles split into a
       near-double pole, and the error at 13 ns is 1.8 to 12 times that of
       a single pole.
     - medium
     - r ≥ 3, τ budgeted against the slow root, and booster current costed
       at the real cascode gate capacitance.
     - Not built yet. bazis:budget:settling and bazis:predict:settling
       stand in signoff/pending.

   * - R32. The gating's current leaves no point on the noise-current trade
     - The gating drew 26.7 uA on the schematic and 40 to 60 uA more with
       the extracted wiring, which leaves too little current for the pair
       at a noise bandwidth of 1.6 times a single pole.
     - high
     - The measured gating current in the budget, the model and a row of
       its own, and the trade curve drawn with it.
     - gating_current on the extracted gates, which misses its 40 uA, and
       the current row, bazis:budget:current and bazis:predict:current in
       signoff/pending. The trade curve is not drawn yet.

   * - R33. The CI budget cannot hold with the cuts first named
     - The settle decks need at least 73,310 time points each, s_swing had
       no cut, and the sum came to 70 to 80 minutes.
     - medium
     - s_swing as one transient, a Monte Carlo sample with both orders in
       one transient, and every stage measured on two cores.
     - s_swing runs as one transient. With the gating of the hand-over
       issue the settle and s_swing benches let the step grow to 0.2 ns
       with trtol at 20, the transient benches of the stage start their
       operating points at true gmin stepping, and the current bench runs
       twelve cycles. A two-core CI run then took 46
       minutes, 28.9 of them in the benches of the sign-off run
       (bazis:ci:budget). The Monte Carlo sample is not built.

   * - R34. The switched-capacitor CMFB leaves a slow tail
     - With ideal boosters the stage settles to only 0.146 % at ss_hot,
       and 0.035 % with a fast common-mode servo in place of the CMFB.
     - high
     - A CMFB that settles within the differential loop's time at every
       corner, and the common-mode loop in the settling model.
     - Not built yet. On the schematic at tt the output common mode of
       the s_swing bench still moves by 0.9 mV from the twelfth to the
       fourteenth cycle. On the extracted stage it lies 12 to 38 mV from
       vocm 15 ns after a full-scale swing at four corners, which voids
       the settle bench there. The settle row stands in signoff/pending.

   * - R35. The noise bench reads the outputs, not the sampled charge
     - benches/noise.sp integrated the noise at the outputs, where the
       stage samples the voltage across the load capacitor, which the
       output switch and the capacitor filter.
     - high
     - The noise row reads the differential voltage across the load
       capacitor, integrated from 1 Hz to 100 GHz over G, with the output
       noise beside it. The limit stays 120 uV.
     - benches/noise.sp prints noise.vin_uv across C_n1 and
       noise.output_uv at the outputs, 145 to 394 uV against 205 to 408 uV
       on the extracted stage. The noise row stands in signoff/pending.

   * - S1. The settle bench cancels its own step
     - Cycle n leaves -600 mV on the load capacitor, which becomes the feedback
       capacitor of cycle n+1, so a 150 mV input step gives 0 V instead of
       600 mV and the row can pass without any step. In the converter the
       output swings to +600 mV while the idle capacitor rejoins at -600 mV,
       and the settling budget, which starts from zero, also misses this 1.2 V
       change.
     - medium
     - In the φ1 before the measured step the bench forces xp and xn to vocm
       and releases them, and it requires a final output near 600 mV. The
       settling budget counts slewing from the -600 mV of the idle capacitor.
     - benches/settle.sp forces xp and xn to vocm in every φ1, the one
       before the step included, and releases them, and fails its run when
       the final output lies more than 5 % from 600 mV.
       tests/forms/settle_release.test runs it without the release and
       must see it fail. The settling model of ``bazis size`` slews the
       1.2 V that the load capacitor brings back.

   * - S2. S held at vcm through φ1
     - If S stays at vcm through the whole of φ1, the reset wipes out the
       residue that the first-stage DAC forms on S. That DAC has to convert
       with S floating.
     - medium
     - alc_bank has its own S reset port pair, reset and reset_b, separate from
       phi1, so the first-stage DAC can convert with S floating.
     - The bank rows s_step_p, s_step_n, s_droop_p and s_droop_n at five
       corners: with the reset released in φ1, S must follow a step of vres
       and hold it to the end of the conversion. The s_swing bench on
       residue_stage releases rst in φ1 and swings S by up to 0.35 V each
       side: on the schematic S follows by 0.90 to 0.94 and the next residue
       moves by 0.2 to 2.5 mV at the input, and on the extracted stage by
       0.79 to 0.85 and 29 to 44 mV, which stand in signoff/pending.

   * - S3. The order of the hand-over was open
     - The order in which the held capacitor is isolated, sel changes and DAC2
       returns to its reset code was left open. A wrong order can disturb the
       charge that carries E_L into the next cycle.
     - medium
     - The block isolates the held capacitor when φ1 falls. sel changes only
       between then and the rise of φ2, and DAC2 resets only after φ2 rises.
     - benches/bank.sp drives this order on the extracted alc_bank. The
       gates schematic enforces it with a latch of the last phase and a role
       latch that passes sel only in the hand-over after φ1, and
       benches/gating.sp holds it at five corners with a sel change inside
       φ1. Not built yet: the coupling bench, which must run with it on
       residue_stage.

   * - S4. The gain row was read with the common-mode loop open
     - At ±0.6 V the extracted amplifier gave 63.8 dB at ss_hot, not 70.5.
     - high
     - The bench holds the common mode at 1 kHz, and wider cascodes.
     - tests/run/openloop_chord.test, the gain row
