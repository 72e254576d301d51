# Sign-off benches

## 1. Design

Each bench is a plain ngspice deck in `benches/` that instantiates the top cell `wicorr`, except `loop.sp`, which uses `opened.spice`. That subcircuit joins the leaves and wire loads as the top cell does but brings the OTA's output and non-inverting input out as pins, so the loop bench can place its probe between the OTA output and vbp, and the block bench `startup_skew.sp` an offset source at the OTA input. The supply is fed through 1 ohm with 100 nF of board decoupling. The dc, tc, mismatch and quiescent benches hold each output at 0.9 V through 100 ohm (`fixture.spice`). The regulation bench holds all four outputs from one swept source through separate ammeters, so the pins see exactly 0.45 V to 1.5 V. The start-up bench loads each output with a diode-connected pfet_01v8_lvt, as a user's PMOS mirror input would, and 200 fF of routing.

The line bench also runs two copies in one transient, each with its own supply behind 1 ohm and 10 nF at the vdd pin: one steps from 1.62 V to 1.98 V and back with 1 us edges, the other from 1.75 V to 1.85 V and back with 100 ns edges, both timed 10% to 90% at the pin. It uses `wicorr_metered` from `opened.spice`, which brings the start-up's vbp pin out so that a 0 V source reads the pull-down's current. The extractor refuses a run that ends less than 20 us after the last edge, or whose DC solution of an output lies outside 8.0 uA to 12.5 uA. The psrr bench uses the fixture and takes every figure against the ripple at the vdd pin.

The start-up bench runs three copies of the circuit in one transient. The ramp copy sees a 10 us supply ramp from 0 V. The zero-state copy has its supply at the final value, and vbp is held at vdd by `.ic` for the transient's operating point only, so it starts from the zero-current state; the OTA's sink reference is held at zero the same way. The collapse copy, built from `wicorr_opened` with its split pins joined so that vbp is a bench net, starts at its operating point, and a pfet_01v8 in the bench pulls vbp to vdd from 2 us to 3 us, so every leg stops and the core must start again. The settled value of each output is the deck's own DC solution of the same circuit at the final supply, which `op` finds with `.ic` ignored. The transient runs 50 us past the ramp. The post script prints settle_us for the two power-up cases, which the locked startup row judges, collapse_us for the collapse case, timed from the end of the pull, and peak_ratio for every case and output.

No deck names the kit. `signoff` supplies the models of each corner from `$PDK_ROOT`, the temperature, the supply parameter `vdd` and the cells, for the sign-off benches and the block benches alike.

## 2. Figures and where they are computed

The sign-off benches print the figures in the table below. The box TC, the settling time, the start-up peak and the output deviation from the mean are computed by `wicorr/post.py` from tables that the decks write, and the other figures are measured in the decks.

| Bench      | Figure          | Computed by   | Definition                                                                 |
|------------|-----------------|---------------|----------------------------------------------------------------------------|
| dc         | iout_ua         | deck          | Each output at 0.9 V                                                       |
| tc         | tc_ppm          | post          | (Imax - Imin) / (Imean · 165 C), .dc temp from -40 C to 125 C in 5 C steps   |
| regulation | dev_pct         | deck          | Largest change from the 1.8 V, 0.9 V value over the 5 x 8 grid of supply and output |
| mismatch   | outN_pct        | post          | Each output against the mean of the four, one value per sample             |
| mismatch   | mean_ua         | post          | Mean of the four outputs, whose spread over the samples is the untrimmed spread |
| startup    | settle_us       | post          | Last exit from the 5% band less the ramp end (or the release), never below 0, power-up cases |
| startup    | collapse_us     | post          | Last exit from the 5% band less the end of the collapse pull, never below 0 |
| startup    | peak_ratio      | post          | Highest output current of the transient over the output's DC value, every case and output |
| loop       | pm_deg          | deck          | Tian's probe, 180 degrees plus the loop-gain phase at 0 dB                   |
| quiescent  | iq_ua           | deck          | Mean supply current from 10 us to 20 us of a transient                     |
| line       | step_pct, small_pct | post      | Largest change of each output through the 1 us and the 100 ns supply steps, against its DC value at the new supply |
| line       | recovery_us     | post          | Time from the end of each 1 us edge to the last exit from the 1% band      |
| line       | pulldown_na     | post          | Highest current into the start-up's pull-down, each case                   |
| psrr       | psrr_db         | deck          | Largest (Δi/i)/(Δvdd/vdd) of each output from 10 kHz to 10 MHz             |

An output whose last sample lies more than 2% from its DC value, or whose DC value lies outside 8.0 uA to 12.5 uA, is given the whole span after the start as its settling time, so a stuck or slow start fails the row. The extractor refuses a transient shorter than 40 us after the start. The peak ratio gates nothing and is recorded for the datasheet.

## 3. Block benches

The block benches in `benches/blocks/` are run with `signoff sim benches/blocks/blocks.toml BENCH --corner C`. That design-time configuration includes the specification's limits and corners, the cells and simulator options of the sign-off, and the crossing corners, so a block bench can be run at any of the 15 corners. It holds no row of its own and CI does not run it. The benches are listed in the table below.

| Bench           | Circuit                          | Corners run by a make target    | Prints                                                        |
|-----------------|----------------------------------|---------------------------------|---------------------------------------------------------------|
| ota_headroom    | OTA alone, biased from the top cell's operating point | ss_cold (`make records`) | Closed-loop tap, vbp and iota, then Vsd or Vds less Vdsat of each OTA device, offset, currents |
| bank_compliance | Bank fed by current sources with 300 Mohm from the supply | none | Output current and its largest change from 0.45 V to 1.5 V |
| core_tc         | Core, OTA, bank and a copy of the sense string | tt (`make records`) | Box TC of iref with R2/R0 at its value, 1% and one string step either side |
| core_leg        | Core alone, ideal error amplifier, four units of the OTA's iota diode | the four corners of `signoff/core.toml` (`make check`) | Box TC and mean of one leg's current from -40 C to 125 C |
| startup_release | Start-up cell beside the top cell | every corner at -40 C and 125 C (`make records`) | Pull-down strength, hold, release and re-engage points against the operating isense |
| startup_skew    | Top cell with an OTA offset source | ss_cold, ss_cold_198 (`make records`) | Zero-state start with the offset skewed by 5.65 mV each way |
| saturation      | Top cell, outputs at 0.9 V       | every corner (`make saturation`) | Vds less Vdsat of every MOS, through `wicorr/saturation.py`   |
| vbp_tracking    | Top cell, supply ripple at the pin | every corner (`make line-records`) | \|(vdd - vbp)/vdd\| at five frequencies and its worst from 10 kHz to 10 MHz |

The startup_release and saturation benches read devices of the bank or read the whole netlist by instance name, and ota_headroom and core_tc read core devices by name, so all four are run with `--schematic`, because the extracted core and bank keep their net names but not their device names. core_leg is the row of `signoff/core.toml` and runs on the extracted core. It takes the tap voltage (ina), vbp and the iota leg current from the operating point of the top cell, applies them to a separate copy of the OTA, and switches the top cell off before it solves that copy again, so it needs no levels typed in and runs at any corner. For the sweeps of the start-up cells, startup_release switches the joined circuit off in the same way.

core_tc steps R2/R0 by altering the body resistance of all 30 R0 units, with the step set against the body's share of a unit because the heads carry no TC in the kit's model. The steps of 0.987 and 1.013 equal one step of the strings (five units of each R2 string), the smallest change that keeps both taps at 3/5.

The saturation bench prints the operating point of every MOS with ngspice's `show`, and `wicorr/saturation.py` pairs each column with an instance of the deck's netlist. ngspice reports a PMOS's vds and vdsat with the device type folded in, so Vds less Vdsat is Vsd less its saturation voltage there, and a PMOS whose drain lies above its source shows a negative margin. A device left out of the check is named in `benches/blocks/saturation_exempt.toml` with its reason: the four bank dummies, the start-up's release detector, which is a switch held on with its drain at vss, and the nine upper units of the start-up's bias chain, which act as one long device saturated in its bottom unit. A device of the netlist with no column, a column that fits two devices, or an exemption for a device that no longer exists stops the bench.

## 4. Crossings configuration

`signoff/crossings.toml` runs the rows iout_corners, tc, regulation, startup and phase_margin with the specification's names and limits at the 11 crossing corners below, and prints tc_stretch beside tc. It also runs the project's supply-step rows (line_step, line_recovery, line_small, pulldown_peak and psrr_worst) and start-up rows (startup_peak and startup_collapse). CI runs it whole beside `signoff/wicorr.toml`.

| Corner        | Process | Supply (V) | Temp (C) | Resistors and capacitors |
|---------------|---------|------------|----------|--------------------------|
| ss_cold_198   | ss      | 1.98       | -40      | high                     |
| ff_hot_162    | ff      | 1.62       | 125      | low                      |
| ff_cold_162   | ff      | 1.62       | -40      | low                      |
| ss_rlow_cold  | ss      | 1.62       | -40      | low                      |
| ss_rlow_hot   | ss      | 1.62       | 125      | low                      |
| ff_rhigh_cold | ff      | 1.98       | -40      | high                     |
| ff_rhigh_hot  | ff      | 1.98       | 125      | high                     |
| sf_cold       | sf      | 1.62       | -40      | nominal                  |
| sf_hot        | sf      | 1.62       | 125      | nominal                  |
| fs_cold       | fs      | 1.62       | -40      | nominal                  |
| fs_hot        | fs      | 1.62       | 125      | nominal                  |

Slow transistors with low resistors carry the highest current with the least headroom, so they are placed at the low supply, where the PMOS legs and the OTA output have the least room. Fast transistors with high resistors have headroom to spare. In the first cut their phase margin at -40 C was 0.8 degrees lower at 1.98 V than at 1.62 V, and their zero-state start was slowest at the high supply, so they are placed at 1.98 V. The tc, regulation and startup rows set their own temperature and supply or sweep them, so they are run at the six cold corners only, because each hot corner would repeat the cold one of the same process and resistors.

The rows of the configuration were run on the merged circuit one bench at a time, with `signoff sim signoff/crossings.toml BENCH --corner C -j 4` at the corners of each row, and every row is met. The whole configuration was not run. The figures are listed below, the worst of the four outputs and of the conditions that each row sets. A dash marks a row that is not run at that corner.

| Corner        | iout_corners (uA) | tc (ppm/C) | regulation (%) | startup (us) | phase_margin (deg) |
|---------------|-------------------|------------|----------------|--------------|--------------------|
| ss_cold_198   | 8.874             | 57.2       | 0.052          | 10.17        | 73.2               |
| ff_hot_162    | 11.512            | -          | -              | -            | 78.6               |
| ff_cold_162   | 11.518            | 53.6       | 0.062          | 7.46         | 62.5               |
| ss_rlow_cold  | 11.704            | 52.9       | 0.045          | 7.89         | 61.5               |
| ss_rlow_hot   | 11.700            | -          | -              | -            | 76.4               |
| ff_rhigh_cold | 8.733             | 57.4       | 0.066          | 10.84        | 73.9               |
| ff_rhigh_hot  | 8.721             | -          | -              | -            | 86.6               |
| sf_cold       | 9.962             | 54.7       | 0.059          | 8.27         | 66.2               |
| sf_hot        | 9.954             | -          | -              | -            | 80.7               |
| fs_cold       | 9.988             | 60.3       | 0.141          | 9.01         | 68.5               |
| fs_hot        | 9.968             | -          | -              | -            | 91.9               |

The table above and the paragraph below give the figures of the first OTA, when the configuration was made. With the present OTA, the vdd-referred cascode bias and the redesigned start-up hand-over the worst crossing TC is 57.5 ppm/C (ss_cold_198 at 1.98 V), the worst regulation 0.114% (sf_cold, -40 C) and the slowest start 11.98 us (ff_rhigh_cold, 125 C, 1.62 V), and the input pair keeps 329 mV or more (README, section 3.3). With the first OTA the fs corner at 1.62 V stood out. Its TC of 60.3 ppm/C (at 1.98 V it was 53.9 ppm/C) lay just above the 60 ppm/C of the stretch row, and its regulation of 0.141% was set at 125 C. At fs_hot the loop bench gave a DC loop gain of 58.6 dB against 74.8 dB or more at every other corner, and `make saturation` left the OTA input pair 9.8 mV of margin there, because the pair sat at the edge of saturation.

The configuration includes no locked limits file of its own, and the sign-off's lock check passes it with a note that its limits are its own. Its rows are therefore not held to the specification by the lock, only by their equality with the rows of `signoff/wicorr.limits.toml`.

## 5. Design-failure notes

**Vectors left in the operating-point plot.** The first regulation deck took its reference currents with `let` after `op` and used them after the `dc` sweep. ngspice keeps such vectors in the plot of the analysis before, so every deviation failed to evaluate. The reference values are now kept in shell variables with `set`.

**Trapezoidal ringing in the start-up transient.** With the default trapezoidal integration, the output currents of the zero-state copy rang between about 9.5 uA and 10.5 uA on alternate time steps while every node sat at its DC value. That spans the 5% band, so the start-up decks integrate with gear.

**.dc temp against .op.** With the default reltol, `.op` at 125 C came out 0.04% above the `.dc temp` sweep at the same temperature in the core's block bench. The configuration sets reltol to 1e-5, and `doc/records/dc_temp_against_op.txt` shows the two agreeing to 0.001% at -40 C and 125 C on the whole circuit.

**Block benches bound to one install path.** The block benches included the kit by its install path and could not be run on another machine. They now carry no model line and run through `signoff sim` with `benches/blocks/blocks.toml`.

**Whole-circuit sweep under the sign-off's simulator settings.** With the top cell beside the start-up cells, every point of the isense sweep in `startup_release.sp` fell back to gmin stepping under the settings that `signoff sim` gives ngspice, and one corner took 9 minutes. The joined circuit is now switched off after its operating point, and a corner takes about 10 s.

**Block bench without the supply parameter.** `bank_compliance.sp` did not run through `signoff sim`, because signoff refuses a deck that never uses `{vdd}` when its corners set it. The two core currents are now sourced from a supply at `{vdd}`, as the core's PMOS legs are, and the bench runs at all 15 corners.

**Block benches left behind by the resizing.** At k = 0.6 the OTA headroom bench still held the tap of 0.41 V and the vbp of 0.35 V of the first cut at ss_cold, against 0.492 V and 0.276 V in the loop now, and core_tc altered only the first 15 of the 30 R0 units, so its steps moved R2/R0 by half their stated size. The headroom bench now takes its levels from the top cell, and core_tc alters every R0 unit. The bank and isense stand-ins of core_tc were replaced by the bank cell and a copy of the sense string.

**Device names cut by show.** ngspice's `show` cuts every column to 21 characters, so the saturation bench cannot take device names from its own table. The extractor pairs each cut name with exactly one instance of the netlist and stops when a name fits none or two.

**Exemptions naming devices that were gone.** When the drawn bank's cascode units became two halves each, the saturation exemptions still named the whole dummies `xbank.xcd1` and `xbank.xcd2`, and the extractor stopped every corner with "exemption for a device that is not in the circuit". The exemptions now name the four dummy halves `xcd11` to `xcd22`, and the record was remade (`make saturation`). Because the extractor refuses a stale name instead of skipping it, a renamed device cannot drop out of the check silently.

**Peak target ran the seed rows.** Once `signoff/wicorr.toml` held the 30-sample rows startup_seeds and startup_seeds_peak, `signoff sim` of the startup bench also ran 30 samples wherever it was called, so the first `make peak` after them started 30 samples at each of its 16 conditions. The target now passes `--samples 0`, and `make seeds` asks for its samples explicitly.

**Model records read old transistor records.** `make model-records` compares the model's mismatch draws with the 200-sample transistor records, so run before `make mismatch-records` it compared them with the records of the previous design. It was run again after them; `make model-records` must follow `make mismatch-records` whenever the circuit changes.
