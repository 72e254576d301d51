Wicorr design review
====================

1. Findings
-----------

The plan was reviewed by reading and by arithmetic on the kit's model parameters, with no circuit
simulation, before any design work. A second set of cases was found later in the same way. The first
cut was then read as netlists, operating points and waveforms and run beyond the four sign-off
corners, which gave the cases C1 to C5. The noise estimate, the behavioural model and the worst-case
search gave N1, D1, D2 and W1. The layout finding L2 was worked when the core was drawn. The supply-step plan was read against the requirements by one
reviewer, which gave L3 to L5, and the plan of the vdd-referred OTA was then worked through by one
reviewer with short ngspice runs of its own before any design work, which gave O1 to O6. The plan of
the vdd-referred cascode bias and the start-up's redesign was read by one reviewer, by reading and
arithmetic alone, which gave S1 to S5. S1 and S3 concern the cascode bias, and S2, S4 and S5 the
start-up's hand-over. The start-up cases of the first cut are U1 and U2. Each finding
is listed below with its failing case, its severity, the
fix, and the test or run that covers it. Where a covering run has not been made yet, the entry says
so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Headroom was planned on a short-channel PMOS threshold. At ss, 1.62 V and -40 C the
       long-channel pfet_01v8 threshold is near 1.18 V, so a pfet_01v8 pair cannot take a tap of
       0.41 V and its tail leaves saturation.
     - serious
     - Headroom rebuilt on long-channel thresholds. The OTA uses a pfet_01v8_lvt input pair with
       taps at k = 0.5.
     - Rows tc and regulation at ss_cold. Block bench ``ota_headroom.sp`` at ss_cold prints the
       tail's Vsd less its saturation voltage, 0.159 V (``doc/records/ota_headroom_ss_cold.txt``).
   * - R2
     - Output compliance was budgeted at -40 C. At 125 C and 11.7 uA the stack needs 0.57 V to
       0.62 V against 0.45 V.
     - serious
     - Bank stack sized at 125 C and 11.7 uA. Corner ss_hot added.
     - Row regulation at ff_hot and ss_hot, 125 C. Row compliance of ``signoff/bank.toml`` on
       the extracted bank at every corner, iref 8.7 uA and 11.7 uA.
   * - R3
     - At -40 C the loop has no direction up to about half of the operating current, and a fixed
       isense threshold spreads wider than the window between that point and the operating
       current.
     - serious
     - R2b drawn about 2% below R2a. Release at 0.55 of the operating isense or more at -40 C,
       re-engaging below it. The settled value is the deck's own DC solution.
     - Row startup at four corners, both temperature ends and both supply ends. Extractor case
       ``held_at_53_percent``. The start-up deck on 30 mismatch seeds at -40 C, 1.62 V and 1.98 V
       (``doc/records/startup_seeds_cold.txt``).
   * - R4
     - A supply ramp alone never reaches the zero-current state, so a dead start-up can pass.
     - serious
     - The start-up bench also starts from the zero state, vdd at its final value and vbp held at
       vdd for the operating point only.
     - Zero-state case of the startup bench. Planted fault ``startup_pulldown_off`` must fail
       row startup.
   * - R5
     - The planned PTAT weight and R2/R0 ratio give 114 ppm/C and 156 ppm/C at tt.
     - serious
     - R2/R0 set from a tc block simulation.
     - Block bench ``core_tc.sp`` with R2/R0 stepped 1% each way. Row tc.
   * - R6
     - "Last exit minus ramp end" is negative where the loop settles during the ramp.
     - serious
     - The extractor reports max(0, last exit less the ramp end) in microseconds.
     - Extractor cases ``settles_before_ramp_end`` (0 us) and ``excursion_at_25us`` (15 us).
   * - M1
     - OTA offset effect on TC was overstated.
     - minor
     - Budget corrected. The mismatch run reports current spread.
     - Row mismatch (current spread reported with the mismatch run).
   * - M2
     - TC combination formula for a tilt was wrong.
     - minor
     - Corrected to C + L/2 + L²/16C.
     - Budget only, no test.
   * - M3
     - With an NMOS common-source second stage, the feedback sign needs inb on the non-inverting
       input.
     - minor
     - Top cell joins inb to inp and ina to inn.
     - Row iout_typical. Planted fault ``ota_inputs_swapped`` must fail it.
   * - M4
     - One output without a settling time would let the row pass on the other three.
     - minor
     - Every output prints a settling time in both start cases.
     - ``test_startup_prints_every_output``.
   * - M5
     - A settling time in seconds trips the missing-prefix rule.
     - minor
     - Printed in microseconds.
     - Row startup.
   * - M6
     - The phase-margin budget named no load.
     - minor
     - About 0.5 pF of gate load on vbp is counted.
     - Row phase_margin.
   * - U1
     - An OTA offset favouring less current can balance a weak pull-down and hold the outputs near
       a quarter of their value, while the startup and mismatch rows pass.
     - serious
     - The pull-down must sink more than the OTA can source, up to its release point, at every
       corner.
     - With the first OTA, block bench ``startup_release.sp`` showed the pull-down at 1.59 times
       the OTA's largest source current or more. The vdd-referred OTA's output is clamped where it
       just conducts while the start-up's pull-down gate is high (O2, S2), so it does not source
       against the pull-down. Zero-state
       starts at ss_cold with 5.65 mV of OTA offset each way (``make records``,
       ``doc/records/startup_skew_ss_cold.txt``). Rows tc_yield, tc_mean and iout_spread over 30
       samples.
   * - U2
     - A deck that ends at 30 us lets an unsettled output print 20 us and pass. A stuck state
       found by the DC solver matches its own transient.
     - serious
     - The start-up deck runs 50 us past the ramp, and the extractor refuses less than 40 us. A
       DC reference outside 8.0 uA to 12.5 uA is taken as never settled.
     - Extractor tests ``test_settle_refuses_a_short_simulation`` and
       ``test_startup_stuck_dc_reference_fails``.
   * - C1
     - TC under mismatch. The tc bench on 30 fixed-seed samples at tt gave 49 to 201 ppm/C
       (median 96, 10 of 30 above 120) against 54 for the nominal part, and the untrimmed
       current had a sigma of 4.75%.
     - serious
     - A contribution bench moves each device by its own mismatch sigma. The R2 contact heads
       and the b-leg mirror units led the TC spread, and the OTA pair and the mirror units the
       current spread. The R2 and R0 units were widened to 1.41 um (taps at 3/5), the mirror
       units lengthened to 5/4, and the OTA pair and load enlarged, with Cc and Rz refitted.
     - Rows tc_yield, tc_mean and iout_spread of ``signoff/wicorr.toml`` over 30 samples.
       ``make mismatch-records`` (contribution table and 200 samples in ``doc/records``).
   * - C2
     - The isense cascode was 24 mV short of saturation at ff_hot and ss_hot, and 78 mV to
       90 mV at the crossings, because the sense string held isense near 1.1 V.
     - serious
     - Sense string shortened to 370 kohm and the detector made a long nfet_01v8_lvt, so the
       release stays at 0.55 of the operating isense or more at -40 C.
     - ``make saturation``: the isense cascode keeps 39.1 mV or more at every corner and crossing
       (``doc/records/saturation.txt``). Release table of ``make records``: 0.552 to 0.695 of the
       operating isense at -40 C with the detector of l = 8 um (``doc/records/startup_release.txt``).
   * - C3
     - Start-up under mismatch was run at tt only, where the release fraction is neither highest
       nor lowest.
     - serious
     - None needed in the circuit. The start-up is run on 30 seeds at ss_cold in every sign-off
       run, and at tt and ff_hot by ``make seeds``.
     - With the first OTA every seed settled within 12.35 us (``make records`` of that time).
       Rows startup_seeds and startup_seeds_peak at ss_cold, -40 C, 1.98 V: 6.99 us and 1.91 at
       worst (``make check``). ``make seeds`` at tt and ff_hot, both temperature and supply ends:
       every seed within 14.4 us, peaks of 1.67 at most (``doc/records/startup_seeds_tt.txt``,
       ``doc/records/startup_seeds_ff_hot.txt``).
   * - C4
     - Block notes quoted scratch runs, and the block benches named the kit by its install path,
       so neither could be reproduced on another machine.
     - serious
     - Block benches run through ``signoff sim`` with ``benches/blocks/blocks.toml``, which takes
       the kit from ``PDK_ROOT``. Every figure in the notes names a committed bench or make target.
     - ``make records``, ``make saturation``, ``make mismatch-records``.
   * - C5
     - The crossings of supply, process and resistor corner were not run in CI, and the
       zero-state start's peak output current was not stated.
     - minor
     - ``signoff/crossings.toml`` holds the main rows at 11 crossing corners. The start-up post
       script prints the peak output current over its final value.
     - ``signoff run signoff/crossings.toml``. ``make peak`` (``doc/records/startup_peak.txt``).
       Peak tests in ``tests/test_measure.py`` and ``tests/test_post.py``.
   * - N1
     - The output noise was never estimated, and the kit's poly resistors might be silent in
       ``.noise``, so an estimate could leave out their thermal noise.
     - minor
     - Output noise from ``.noise`` on the whole circuit at the four corners, read through a
       noiseless sense resistor. A one-unit bench shows res_high_po noise at 1.000 of 4kT/R.
     - ``make datasheet-records`` (``doc/records/datasheet_noise_corners.txt``,
       ``doc/records/datasheet_resistor_noise_tt.txt``). Tests in ``tests/test_noise.py``.
   * - D1
     - A mismatch budget of device groups misses the share error of the R2 taps. One sigma of
       R2a's tap share (0.076%) moves its tap by 0.32 mV, which the loop takes as an OTA offset,
       and tilts the TC by 8.4 ppm/C, the largest single TC term. A model without it read the
       current spread well below the 2.21% of the transistors in trial runs that are not kept.
     - minor
     - None needed in the circuit, because the TC yield holds over 200 samples. The model's
       block run prints both tap shares and the model carries them.
     - ``make model-records`` (``doc/records/model_mismatch_tt.txt``): model 2.09% and a 90th
       percentile TC of 84.3 ppm/C against 2.14% and 85.9 ppm/C on 200 transistor samples.
   * - D2
     - A model fitted to block runs of the netlist itself would follow a netlist slip, such as
       one Q2 cell left out of the array, and still agree with the transistors, so the
       agreement row would catch nothing.
     - minor
     - The model keeps the design values (unit counts, N = 8, tap share, leg counts) as its own
       constants, and a unit test holds them equal to the core generator's. The planted fault
       ``model_q2_cell_missing`` types seven Q2 cells.
     - Row model_agreement, 0.0015% at tt, and the faults check of ``make check``, which holds
       that the fault fails it. The same bench gives 0.0028% or less at the four corners
       (``make model-records``).
   * - W1
     - A worst-case search that checks the transistors only where the model points misses a
       worst case that the model gets wrong. The first model took its supply dependence from the
       legs and bank alone, put the highest current at 1.62 V and the worst supply step at
       -40 C with the wrong sign, where the transistors rise most at 125 C (0.120% at fs).
     - minor
     - The range edges are always among the transistor candidates. The model carries the OTA's
       systematic offset against supply, temperature and leg current from its legs run.
     - ``make worst-case`` (``doc/records/worst_case.txt``): the model finds the transistors'
       worst point of every figure at all 15 corners. Tests in ``tests/test_worst_case.py``.
   * - L2
     - Two circuit faults stop reaching the simulation once their blocks are drawn.
       ``model_q2_cell_missing`` patched the core's netlist alone, but with the core's layout key
       every row simulates its extraction, which such a patch does not touch, so the fault is
       missed, or LVS breaks and the run counts a crash. A tap moved by one unit of its string is
       0.6% of the segment and passes LVS, whose tolerance is 1%, yet it moves the output by 3%.
     - serious
     - The patch of a fault in a drawn block changes its netlist and its layout script alike,
       and its build remakes the layout: ``model_q2_cell_missing`` types seven Q2 cells and
       leaves q2_8's place in the PNP array empty, and LVS matches. The layout-only fault
       ``core_tap_unit_off`` moves the ina tap one unit and must fail row iout_typical on the
       extraction. ``core_tap_column_off`` moves it a whole column and must fail LVS.
       ``startup_pulldown_off`` will need the same once the start-up is drawn.
     - ``signoff run --only faults`` on every configuration before the core's layout key went in
       (core layout notes, section 6), and the faults check of ``make check`` after it:
       model_agreement 4.39% under ``model_q2_cell_missing``, iout_typical 9.714 uA under
       ``core_tap_unit_off``, and LVS under ``core_tap_column_off`` (``signoff/core.toml``).
   * - L3
     - A vbp target stated as a settling time is met by a 40 ns follower that lags 36 mV at the
       end of a 100 mV, 100 ns edge, about +40% at the outputs.
     - serious
     - The target is a tracking ratio, (vdd - vbp)'s change over vdd's change at every frequency
       up to 10 MHz, and only a vdd-referred output device and Miller path can meet it.
     - Block bench ``vbp_tracking.sp`` at every corner, worst 0.097 at sf_cold (``make
       line-records``, ``doc/records/vbp_tracking_corners.txt``). Rows psrr_worst and line_small.
   * - L4
     - A capacitor from vbp to vdd large enough for the 10% goal (about 51 pF) moves the vbp pole
       to about 75 kHz, needs a 9 pF Miller capacitor and a 12 us recovery, and slows the
       zero-state start.
     - serious
     - Not the remedy. The OTA's output is referred to vdd, and a 2 pF capacitor from vbp to vdd
       only carries the tracking past the output's own reach.
     - Rows phase_margin and startup at every corner and crossing.
   * - L5
     - The start-up releases at 0.58 to 0.74 of the operating isense at -40 C, so a dip to half
       the current re-arms it, and its 2 pF gate needs 11 us to 35 us to act.
     - serious
     - The start-up is no part of the remedy. The full step is held to a change of 20%.
     - Row pulldown_peak at every corner and crossing. The 1 us case on 30 fixed seeds at ss_cold
       (``make line-records``, ``doc/records/line_seeds_ss_cold.txt``).
   * - O1
     - The planned OTA sank its second-stage current from iota, which vbp sets, so a rise of vbp
       lowered the sink and raised vbp further: -42 degrees of phase margin at tt, and a 200 nA
       kick grew into a collapse of the core. Its 1.875 uA output could not reach the planned
       15 kohm either.
     - serious
     - The sink has a reference of its own, a beta multiplier that vbp does not set, and the
       output is four wide units in weak inversion at about 4.8 uA.
     - Row phase_margin, 84 degrees or more at every corner and crossing. Row startup.
   * - O2
     - With iota at zero nothing holds the first stage's output, and the Miller capacitor drags
       it low when the pull-down pulls vbp, so the PMOS output sources more than the pull-down
       can sink and the core stays off.
     - serious
     - The start-up's pull-down gate is the OTA's hold input. A keeper first held o1 at vdd with
       the sink reference off. Now, while hold is high, o1 is clamped to a diode of four output
       units, where the output just conducts, and the first stage is held so that it drives
       nothing into o1, so the output never sources against the pull-down (S2).
     - Row startup, ramp and zero-state cases, with the sink reference held at zero as well.
       Planted fault ``startup_pulldown_off`` no longer fails row startup, because the OTA's
       sink, running from power-up, also pulls vbp down during hold; it stands as a listed miss
       in ``signoff/pending``.
   * - O3
     - Three current mirrors in place of one raise the current sigma from 2.23% to about 3.9%,
       above the 2.5% goal.
     - serious
     - A folded-cascode first stage with one PMOS mirror load and long NMOS sinks, in place of
       the three-mirror stage.
     - Row iout_spread. ``make mismatch-records``: the OTA's share of the current sigma is
       1.52%, and the whole is 2.21% (``doc/records/mismatch_contributions_tt.txt``).
   * - O4
     - The input pair keeps 10 mV of Vsd less Vdsat at fs, 1.62 V and 125 C, because its drains
       sit one NMOS Vgs above vss.
     - minor
     - In the folded stage the pair drains sit at the folding nodes, near 0.25 V.
     - ``make saturation``: every OTA device outside the exemptions keeps 50 mV or more at the 15
       corners, the pair 329 mV or more (``doc/records/saturation.txt``).
   * - O5
     - The legs' own supply sensitivity of 33%/V measured with 1 nF from vbp to vdd includes the
       present OTA acting through its Miller path. With vbp following vdd exactly the 1 us step
       moves the outputs 1.7% at ss_cold.
     - minor
     - The step budget leans on vbp tracking, not on the loop.
     - Rows line_step and line_small at every corner and crossing.
   * - O6
     - A failed operating point can leave a deck's DC solution in the zero-current state, and a
       line-step row would then take an off part as settled.
     - minor
     - The line-step extractor refuses a DC solution outside 8.0 uA to 12.5 uA.
     - ``test_line_stuck_dc_solution_prints_nothing``.
   * - S1
     - The mirror drain sits at vcp plus the cascode's Vsg, so with pfet_01v8 cascodes 100 mV to
       150 mV of mirror margin at ss_cold needs vcp near 0.05 V to 0.10 V, and less at sf_cold and
       ss_rlow_cold, where an NMOS sink needs about 92 mV to keep its current at -40 C.
     - serious
     - The cascodes are pfet_01v8_lvt (w = 40, l = 1), and vcp is one Vsg of a pfet_01v8_lvt diode
       below vdd, on a quarter of iota into an nfet_01v8 sink. From the zero state the start-up
       holds vcp at vss while its pull-down is engaged. vcp is 0.515 V or more, the mirror units
       keep 128 mV or more and the sink 384 mV or more at every corner and crossing.
     - ``make saturation`` at every corner and crossing (``doc/records/saturation.txt``). Row
       psrr_worst at every corner and crossing, -1.10 dB at worst (sf_cold). Planted fault
       ``bias_start_gate_on_vss`` must fail row startup.
   * - S3
     - 43.0 uA today, 2.5 uA for a new bias leg and 12.5 uA to 15 uA for the sourcing bank's legs
       give 58.0 uA to 60.5 uA at tt before any start path, against the limit of 60 uA.
     - minor
     - The vcp leg and its resistor are removed. The bias diode takes a quarter of iota, 0.55 uA
       to 0.76 uA over the corners, and the start-up's switch on vcp is off in operation.
     - Row iq, 41.2 uA at tt. The same row once the sourcing bank is built, which is not built
       yet.
   * - S2
     - A fast re-engagement keyed to the release point fires in every start and on allowed supply
       dips: the dwell band lies below the release point, each re-engagement puts o1 back at vdd,
       and with a -5.65 mV offset a 20% dip would re-arm it and break the 50 nA pull-down row.
     - serious
     - No re-engagement path and no backstop are added. The rule that the core never falls below
       the release point is sought at the hand-over: the OTA's sink reference runs from power-up,
       its first stage is held biased, o1 is clamped where the output just conducts, and the OTA
       is let go at a threshold above the pull-down's. The start-up's gate capacitor is 0.2 pF,
       so the chain's 31 nA to 106 nA re-arm it after a collapse in 1.3 us to 4.5 us by
       arithmetic (0.7 V on 0.2 pF).
     - Row startup_collapse at every corner and crossing, 4.47 us at worst (ff_rhigh_cold,
       -40 C, 1.62 V). Rows startup_seeds and startup_seeds_peak on 30 seeds at ss_cold, -40 C,
       1.98 V. Row pulldown_peak at every corner and crossing, 0.36 nA at worst. The rule itself
       is not met yet: the startup bench's dip_ratio (``make peak``) shows the outputs falling to
       0.06 to 0.26 of final after the zero-state release, and the item stands in
       ``signoff/pending`` as startup_handover.
   * - S4
     - Two of the three ways proposed to stop the first pull have no room: at ss_cold_198 the
       release already lies at 0.746 of the operating isense, so hysteresis cannot move it up,
       and a current-limited pull-down under about 1.3 uA cannot hold vbp's 6.7 pF against the
       ramp.
     - serious
     - The pull-down stays at 3.5 uA to 11.5 uA. The release is prompt: the detector is
       l = 8 um and the gate carries 0.2 pF, so the gate falls about twenty times faster than before once isense
       passes the release point, and the start-up also holds the core's cascode gate at vss while
       it pulls, so the legs conduct as soon as vbp falls. The OTA hand-over of S2 takes the core
       from there.
     - Row startup_peak at every case, corner and crossing, 2.05 at worst (fs_cold, -40 C, 1.98 V). Row
       startup_seeds_peak on 30 seeds, 1.91 at worst.
   * - S5
     - The seed row cannot see a collapse that re-engages quickly, and a broken backstop passes
       whenever no seed collapses. The kit draws mismatch per device in netlist order, so a
       changed netlist draws other parts under the same seed numbers.
     - serious
     - The startup bench has a collapse case (vbp pulled to vdd for 1 us from the operating point
       through a pfet_01v8 in the bench), printed as collapse_us beside the power-up cases'
       settle_us, and every case prints its peak over final. Only 30-seed figures are carried
       between designs.
     - Rows startup_collapse, startup_peak, startup_seeds and startup_seeds_peak;
       ``make seeds`` (30 seeds at tt, ss_cold and ff_hot, both temperature and supply ends).
       Planted fault ``bias_start_gate_on_vss`` must fail row startup. Extractor tests
       ``test_startup_collapse_prints_its_own_figure`` and
       ``test_startup_collapse_held_low_fails``.
