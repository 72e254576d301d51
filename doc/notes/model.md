# Behavioural model

## 1. Equations

The model in `wicorr/model.py` solves the core as the OTA holds it. Node A sits at Vbe1 of Q1, and node B where its tap meets node A's tap plus the OTA offset. The a leg feeds Q1 and R2a, and the b leg carries

    Ib = VB / R2b + (VB - Vbe2) / R0,    VB = (k (1 + ea) Vbe1 + Vos) / (k (1 + eb))

with k = 0.6 the tap share, ea and eb the tap-share errors, Vos the OTA input offset (its systematic part at the b-leg current, supply and temperature, plus a sample's random part), and Vbe2 the Vbe of one Q2 cell at an eighth of the R0 current. The a leg equals the b leg times its ratio error, so the split between Q1 and R2a sets Vbe1 and, with it, ΔVbe. The output is

    Iout = 2 Ib · m(T, Ib, vdd, vout) · (1 + eref) · (1 + ebank)

where m is the ratio of the mean output to twice the b leg, and eref and ebank are the ref-leg and bank errors of one sample. The root of Ib is searched on a scan from the least current at which Q1 still carries 1 nA up to 40 uA, and the highest falling root is taken, because a mismatched a leg can give the core a second, degenerate root near the bottom of the scan.

## 2. Parameters

Every parameter comes from block runs at the same corner, made by the model bench in its own run folder through the sign-off header and netlist. `wicorr/blockruns.py` writes and runs the decks and fits the parameters, and `wicorr/model.py` holds the equations alone. The decks are in `benches/model/`, and the table below lists them.

| Deck        | Circuit                                              | Gives                                                    |
|-------------|------------------------------------------------------|----------------------------------------------------------|
| pnp.sp      | 13 PNP cells at 0.05 uA to 6.8 uA, -40 C to 125 C    | Vbe of one cell against current and temperature          |
| resistor.sp | One res_high_po unit of the strings                  | Unit resistance against temperature                      |
| legs.sp     | Core, bank and OTA with vbp held by a source, swept  | m and the OTA's systematic offset against b-leg current, at 1.62, 1.8 and 1.98 V and at 0.45, 0.9 and 1.5 V out |
| top.sp      | The whole circuit                                    | Transistor output current at five temperatures           |

The b-leg current of legs.sp is taken from the node voltages of node B and the Q2 emitters with the unit resistance, so the ratio m is known at every b-leg current without closing the loop. The OTA in the same deck is biased from the iota leg with its inputs at the A tap, and a fixture feeds its output back to its + input against vbp with unity gain, so its input difference is the systematic offset at the operating level of vbp. The design values (unit counts, N = 8, tap share, leg counts) are the model's own constants, and a unit test holds them equal to the core generator's. A circuit slip that leaves the netlist is therefore seen as a disagreement. The planted fault `model_q2_cell_missing` types seven Q2 cells, and the faults check of `make check` holds that the model_agreement row then fails.

## 3. Mismatch

The deck `blocks_mismatch.sp` (`benches/model/model.toml`) runs each block once a sample, as separate instances: the resistor strings and taps of one core with its legs off and its string nodes held at 0.1 V, a PNP pair (Q1 at 2.6 uA, eight Q2 cells at 2.5 uA), the core legs and bank with the isense unit wired as the diode of vbp, and the OTA with its output fed back against that vbp so that its input difference is its offset. Each error is the deviation from the sample mean. Its sigma is taken at 27 C, and its change with temperature as the slope of the error at -40 C and at 125 C against the same sample's error at 27 C. The legs give the sigma of one mirror unit from two single-unit legs, and the model scales it by unit count to the a-over-b and ref-over-b ratios. `wicorr/model_mismatch.py` draws every error from its sigma with a fixed seed and runs the model over each draw.

## 4. Design failures met

**Sweeps slowed by gmin stepping.** The legs deck first swept the gate drive from 0.5 V to 1.5 V upward. Under the sign-off's ngspice settings nearly every point of that sweep started gmin stepping, and the model bench ran about twice as long as it does now (timed on trial runs that are not kept). Most of the sweep lay below the threshold of the legs, where the core nodes collapse. The sweep now runs downward over 1.62 V to 0.9 V only, which covers the legs' current at every corner.

**Spread of the first mismatch model too low.** The first cut drew the OTA offset, the PNP pair, the three strings, the mirror units and the bank, and its trial runs, which are not kept, gave a current sigma and a 90th-percentile TC well below the 2.21% and 88.2 ppm/C of the first OTA's 200 transistor samples. It left out the share error of the R2 taps. A tap-share error of 0.076% (one sigma) on R2a moves the tap by 0.32 mV, which the loop treats as an offset, so it adds to the current spread and tilts the TC by 8.6 ppm/C (`make model-records`, `doc/records/model_mismatch_tt.txt`). The block run now prints both tap shares, and the model carries them.

**Root search failed under mismatch.** With an a-leg error near -3 sigma, drawn in a trial run of the mismatch model, the core's residual was negative at the lower end of the first bracket, so the search had no sign change. The scan described in section 1 replaced the fixed bracket.

**Supply dependence with the wrong sign.** The first model took its supply dependence from the legs and bank alone. The worst-case search (`make worst-case`) then showed the model's output falling from 1.62 V to 1.98 V by up to 0.02%, where the transistors rise by 0.016% at tt and 0.120% at fs, both at 125 C, and the model read the TC at fs 3.65 ppm/C low. The transistors' supply dependence comes from the OTA. Its output follows vbp, which moves with the supply, and at fs, 1.62 V and 125 C the first OTA's input pair kept only 9.8 mV of saturation margin, so its gain and its systematic offset changed with the supply. The OTA was added to the legs deck, and the model takes its systematic offset at the b-leg current, supply and temperature. With the first OTA the model then found the transistors' worst point of every figure at every corner, within 0.0094% of current, 0.37 ppm/C of TC and 0.003 points of regulation, and its error at tt fell from 0.009% to 0.0009%. With the present OTA it finds the transistors' points of lowest and highest current at every corner and differs from them by at most 0.0085% of current, 0.11 ppm/C of TC and 0.0012 points of regulation (`make worst-case`, `doc/records/worst_case.txt`), and its error at tt is 0.0016% (`make model-records`, `doc/records/model_agreement_corners.txt`).

**Legs measured near triode after the bias change.** `blocks_mismatch.sp` held the iota leg's drain at 0.6 V with a source. Once the core's cascode bias took its sink current from the iota net, the sink saw 0.6 V instead of the OTA diode's 0.70 V and carried 0.16 uA instead of 0.63 uA, vcp rose to 1.09 V and the mirror units kept 5 mV over their Vdsat. The first `make model-records` after the change gave a mirror-unit sigma of 0.83% against 1.06% before. The iota leg now feeds four units of the OTA's bias diode through an ammeter, so the sink sees its operating level, and `make model-records` gave a mirror-unit sigma of 0.93%; with the start-up's hand-over redesigned, which removed a device from the core and so redraws the later devices under the same seeds, it gives 1.05%.
