# Wicorr datasheet plots

The plots in this folder are drawn by `make plots`, which runs the benches through `signoff sim` and draws each PNG with `wicorr/plots.py` from the data files that the benches write. The line-step plot is drawn in the same way by `make line-records`. The OTA and start-up are simulated as schematics with junction areas and wire-load estimates, and the core and the output bank as their extracted layouts (capacitance only), so every plot of `make plots` is marked extracted core and bank. The line-step plot was drawn before the core was drawn, on its schematic, and was not drawn again. No plot comes from the behavioural model. Nothing is trimmed.

## 1. Plots

The plots and the runs that made them are listed below. The datasheet benches are in `benches/datasheet/plots.toml`, and the mismatch samples come from the sign-off configuration `signoff/wicorr.toml`.

| Plot                  | Shows                                                                                  | Run                                                                                 | Source                   |
|-----------------------|----------------------------------------------------------------------------------------|-------------------------------------------------------------------------------------|--------------------------|
| output_tc.png         | Output current against temperature, -40 C to 125 C, worst output of each corner with its box TC | bench tc_corner (`benches/tc.sp`) at tt, ss_cold, ff_hot and ss_hot, each at its own supply | extracted core and bank  |
| compliance.png        | Output current against output voltage, 0 V to 1.8 V, worst output of each corner, the specified 0.45 V to 1.5 V shaded | bench compliance at tt, ss_cold, ff_hot and ss_hot                                  | extracted core and bank  |
| startup_zero_tt.png   | Zero-state start at tt, the four output currents with the 5% band about their DC value, and vbp | bench startup_zero at tt                                                            | extracted core and bank  |
| loop_gain_tt.png      | Loop gain magnitude and phase, 10 Hz to 1 GHz, unity-gain frequency and phase margin marked | bench loop_bode at tt                                                               | extracted core and bank  |
| mismatch_tt.png       | Histograms of the worst output's TC and of the untrimmed current over 30 fixed-seed samples | `signoff sim signoff/wicorr.toml tcyield mismatch --corner tt --samples 30`         | extracted core and bank  |
| line_steps.png        | Output 1 through the 1 us and 100 ns supply steps at tt and ss_cold, in % of its DC value at the new supply, the first OTA beside the present one | bench line (`benches/line.sp`) at tt and ss_cold, `make line-records` | schematic core, extracted bank |
| ../wicorr_core_layout.png | Core layout                                                                         | `make layout-png`                                                                   | drawn layout             |
| ../wicorr_bank_layout.png | Output bank layout                                                                  | `make layout-png`                                                                   | drawn layout             |

## 2. Conditions

tc_corner is the sign-off tc deck under a bench name that no row uses, so it runs at each corner's own supply (1.8 V at tt, 1.62 V at ss_cold and ss_hot, 1.98 V at ff_hot). The tc row itself is judged at 1.62 V and 1.98 V, so the TC in the plot's legend at tt is the 1.8 V value. The worst output is the one with the largest box TC.

The compliance bench sweeps the four outputs together from one source through separate ammeters in 10 mV steps, so each pin sees exactly the swept voltage, and the supply is fed through 1 ohm. The worst output is the one with the largest change over 0.45 V to 1.5 V from its value at 0.9 V, which the legend gives in percent.

startup_zero is the zero-state case of `benches/startup.sp` alone, with vbp written beside the output currents. vbp is held at vdd for the operating point only, and each output is loaded by the diode-connected pfet_01v8_lvt of the start-up bench. The DC value is the deck's own solution with the hold ignored. The transient runs 60 us, of which the first 20 us are drawn. The supply-ramp start is not drawn.

loop_bode is `benches/loop.sp` with the loop gain and phase written to a table. The probe, the circuit and the printed phase margin are the same as in the sign-off bench.

The histograms come from 30 samples with the seeds 1 to 30 at tt and 1.8 V, not from the 200-sample run of `make mismatch-records`, whose records keep only statistics. The TC is that of the worst of the four outputs in each sample (bench tcyield, the tc deck), and the untrimmed current is the mean of the four outputs at 0.9 V (bench mismatch). The dashed line is the 120 ppm/C limit.

line_steps.png is drawn from the line bench, which steps the supply at the IP's pin from 1.62 V to 1.98 V and back with 1 us edges, and in a second copy of the IP from 1.75 V to 1.85 V and back with 100 ns edges, while every output is held at 0.9 V. The change of output 1 is taken from its DC solution at the supply of the moment, which is the high supply's from the start of the rising edge to the end of the falling one. The left column is the first OTA, whose output stage is an NMOS common source (`benches/steps/wicorr_ota_first.spice`), and the right column is the present OTA with its output referred to vdd. The first OTA is run in a copy of the project's tracked files under `build/before` with that netlist in place of `circuits/wicorr_ota.spice`, and no sign-off bench uses it. The two columns have scales of their own, and the grey bands mark the supply edges at the pin from 10% to 90%.

## 3. Figures

The figures that the plots show are listed below, each as the plot or the log of its run under `build/plots` prints it. The line-step figures are the plot's legends, and `doc/records/line_before_after.txt` gives them with the other outputs and the recovery times.

| Plot             | Figure                                                         | tt     | ss_cold | ff_hot | ss_hot | Unit  |
|------------------|----------------------------------------------------------------|--------|---------|--------|--------|-------|
| output_tc.png    | Box TC of the worst output, at the corner's own supply         | 56.1   | 58.3    | 47.6   | 53.7   | ppm/C |
| compliance.png   | Largest change of the worst output over 0.45 V to 1.5 V        | 0.039  | 0.046   | 0.044  | 0.036  | %     |
| compliance.png   | Output 1 at 0.45 V                                             | 10.023 | 8.842   | 11.481 | 11.651 | uA    |
| compliance.png   | Output 1 at 1.5 V                                              | 10.031 | 8.849   | 11.491 | 11.658 | uA    |
| loop_gain_tt.png | Unity-gain frequency                                           | 348    |         |        |        | kHz   |
| loop_gain_tt.png | Phase margin                                                   | 88.4   |         |        |        | deg   |
| mismatch_tt.png  | Worst output's TC, mean of 30 samples                          | 69.4   |         |        |        | ppm/C |
| mismatch_tt.png  | Worst output's TC, worst of 30 samples                         | 92.9   |         |        |        | ppm/C |
| mismatch_tt.png  | Untrimmed current, mean of 30 samples                          | 10.015 |         |        |        | uA    |
| mismatch_tt.png  | Untrimmed current, sigma over mean                             | 2.20   |         |        |        | %     |
| line_steps.png   | Output 1, largest change through the 1 us steps, first OTA     | 70.30  | 90.51   |        |        | %     |
| line_steps.png   | Output 1, largest change through the 1 us steps, present OTA   | 1.45   | 2.06    |        |        | %     |
| line_steps.png   | Output 1, largest change through the 100 ns steps, first OTA   | 41.63  | 51.44   |        |        | %     |
| line_steps.png   | Output 1, largest change through the 100 ns steps, present OTA | 1.88   | 2.33    |        |        | %     |

Every one of the 30 samples holds the 120 ppm/C limit. The start-up plot carries no printed figure. Its settling time and peak are recorded for the sign-off conditions by `make peak`.
