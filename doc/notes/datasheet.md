# Datasheet figures

## 1. Design

The datasheet figures of noise, supply rejection, output impedance, loop margins and area are taken on the whole circuit, the top cell `wicorr` with the core, OTA and start-up as schematics (junction areas and wire-load estimates) and the output bank as its extracted layout (capacitance only), as in the sign-off benches. Each figure comes from a plain ngspice deck in `benches/datasheet/`, run with `signoff sim benches/datasheet/datasheet.toml BENCH --corner C`. That design-time configuration includes the specification's limits and corners and the cells and simulator options of the sign-off, and adds the benches in the table below. It holds no row of its own and CI does not run it.

| Bench          | Circuit                                             | Prints                                                        |
|----------------|-----------------------------------------------------|---------------------------------------------------------------|
| noise          | Top cell, output 1 read through a noiseless 100 ohm | Current noise density, integrated noise, share of each device group |
| resistor_noise | One res_high_po unit (w=1.41 l=1.98) alone          | Noise density against 4kT/R of the unit's own resistance      |
| psrr_points    | Top cell in the sign-off fixture                    | Output 1 against ripple at the vdd pin                        |
| zout           | Top cell in the sign-off fixture                    | Output 1 resistance from the DC slope, and its AC magnitude    |
| loop_margin    | Top cell opened at vbp, as the loop bench           | Phase margin, unity-gain frequency, DC gain and gain margin    |

`make datasheet-records` runs the noise and loop_margin benches at tt, ss_cold, ff_hot and ss_hot, the other three at tt, and `wicorr/area.py` for the area, and writes the records named in each section to `doc/records/`. Every figure below is labelled by reading those records.

## 2. Output noise

The noise of the output current is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are silent in transient, so the small-signal noise at the operating point is the only noise figure there is. Output 1 is held at 0.9 V by its source through a 100 ohm sense resistor with `noisy=0`, and the current noise is the noise voltage across that resistor divided by 100 ohm. The output resistance is near 100 Mohm, so the whole noise current flows in the sense resistor. The instance parameter works in this build, because the sense resistor has no generator among the noise totals while the other fixture resistors do. The deck sets the Sparse solver, because `.noise` with KLU returns no noise vectors in this build.

The figures of output 1 are listed below (`doc/records/datasheet_noise_corners.txt`).

| Figure                          | tt    | ss_cold | ff_hot | ss_hot | Unit     |
|---------------------------------|-------|---------|--------|--------|----------|
| Density at 1 Hz                 | 665   | 605     | 726    | 700    | pA/√Hz   |
| Density at 1 kHz                | 34.0  | 29.8    | 39.2   | 39.2   | pA/√Hz   |
| Density at 100 kHz              | 17.3  | 13.7    | 22.2   | 22.4   | pA/√Hz   |
| Integrated, 1 Hz to 1 MHz       | 13.0  | 11.0    | 15.7   | 15.7   | nA rms   |

At tt the integrated noise is 0.13% of the 10.03 uA output. The noise power is shared among the device groups as below, from each generator's integrated noise in the `.noise` totals, grouped by `wicorr/noise.py`. The script stops if the device totals do not add up to the total within 0.1%.

| Group                                                       | tt (%)     | ss_cold (%) | ff_hot (%) | ss_hot (%) |
|-------------------------------------------------------------|------------|-------------|------------|------------|
| OTA folding sinks, cascodes and mirror load (xmf, xmc, xmp) | 45.4       | 42.1        | 48.5       | 48.8       |
| OTA bias, tail, output, sink and Rz                         | 15.3       | 15.6        | 14.3       | 13.9       |
| R2a and R2b                                                 | 16.1       | 17.9        | 14.6       | 14.7       |
| OTA input pair                                              | 10.8       | 9.8         | 12.3       | 12.4       |
| Output bank                                                 | 7.2        | 8.5         | 6.1        | 6.2        |
| Core mirror units                                           | 3.1        | 3.7         | 2.6        | 2.6        |
| PNP cells                                                   | 1.3        | 1.5         | 1.0        | 0.8        |
| R0                                                          | 0.7        | 0.8         | 0.7        | 0.7        |
| Cascodes, cascode bias, start-up, fixture                   | below 0.01 | below 0.01  | below 0.01 | below 0.01 |

The OTA's input-referred noise reaches the output as an offset at the taps does, scaled by the inverse of the tap fraction, so the OTA sets about seven tenths of the noise. Noise from the core and the OTA is common to the four outputs, and only the bank's share is their own. The bank is extracted, so its devices carry the extractor's names and are counted as one group.

## 3. Poly resistor noise

The kit's res_high_po is a pair of ngspice resistors (head and body) with a model, and it makes thermal noise in `.noise`. One unit of the core's segment at tt and 27 C is 733.9 ohm and gives 3.488 nV/√Hz at 1 kHz against 3.488 nV/√Hz for 4kT/R, a ratio of 1.000 (`doc/records/datasheet_resistor_noise_tt.txt`). The noise estimate of section 2 therefore holds the resistors' thermal noise, and nothing is added by hand. The model has no flicker noise term, so the resistors' flicker noise is not in the estimate.

## 4. Supply rejection

A small signal at the supply source reaches the IP through the fixture's 1 ohm and 100 nF, and each figure is taken against the ripple at the vdd pin itself. The transfer is the output change in nA per volt at vdd. The relative figure is the relative output change over the relative supply change, (Δi/i)/(Δvdd/vdd), in dB. The figures of output 1 at tt are listed below (`doc/records/datasheet_psrr_tt.txt`).

| Frequency | Transfer (nA/V) | Relative (dB) |
|-----------|-----------------|---------------|
| 10 Hz     | 15.5            | -51.1         |
| 1 kHz     | 15.6            | -51.1         |
| 100 kHz   | 61.3            | -39.2         |
| 1 MHz     | 2,290           | -7.7          |

The transfer is flat up to 1 kHz and rises by 12 dB from 1 kHz to 100 kHz and by 31 dB from 100 kHz to 1 MHz as the loop gain falls, and the relative figure stays below 0 dB at every point. With the cascode gate made from a leg current into a resistor it was 143 nA/V at 100 kHz and 2,465 nA/V at 1 MHz. With the first OTA, whose output stage was referred to vss, the transfer was 86.2 nA/V at 1 kHz and the relative figure crossed 0 dB below 100 kHz.

## 5. Output impedance

The output resistance is the slope of the DC sweep of output 1 from 0.45 V to 1.5 V (the pin sits 1 mV below its source because of the fixture's 100 ohm), with the other outputs at 0.9 V. The AC magnitude is taken at 0.9 V. The figures at tt are listed below (`doc/records/datasheet_zout_tt.txt`).

| Figure                                   | Value | Unit |
|------------------------------------------|-------|------|
| Lowest DC slope, 0.45 V to 1.5 V (at 0.45 V) | 75.1 | Mohm |
| Highest DC slope, 0.45 V to 1.5 V        | 159   | Mohm |
| \|Z\| at 1 kHz, 0.9 V                     | 140.7 | Mohm |
| \|Z\| at 100 kHz, 0.9 V                   | 29.0  | Mohm |

## 6. Loop margins

`benches/datasheet/loop_margin.sp` is the loop bench with the gain margin added, the loop gain at the first crossing of -180 degrees. It is kept apart from `benches/loop.sp` because a measure that finds no crossing would void the phase margin run of the sign-off. The figures are listed below (`doc/records/datasheet_loop_margin_corners.txt`), and the phase margins equal those of the sign-off run.

| Figure              | tt    | ss_cold | ff_hot | ss_hot | Unit |
|---------------------|-------|---------|--------|--------|------|
| Phase margin        | 88.3  | 85.8    | 91.4   | 91.0   | deg  |
| Unity-gain frequency| 352   | 391     | 317    | 314    | kHz  |
| DC loop gain        | 91.1  | 91.8    | 90.0   | 89.3   | dB   |
| Gain margin         | 16.1  | 15.8    | 16.4   | 16.8   | dB   |
| -180 degree crossing| 4.88  | 4.77    | 4.86   | 4.83   | MHz  |

## 7. Area

`python3 -m wicorr.area --layout wicorr_bank=build/layout/wicorr_bank.gds` sums the device footprints of each cell netlist in `circuits/` and takes the drawn bank's area from the outline of its GDS after `make layout`. The footprints are listed below. The resistor, capacitor and PNP figures are those of the kit's Magic generators for one device drawn alone.

| Device        | Footprint                                              |
|---------------|--------------------------------------------------------|
| MOS           | W·L times 2.0, the drawn bank's outline over its gate area (2,814 over 1,430 um²) |
| res_high_po   | (w + 0.48 um) · (l + 5.82 um), heads of 2.91 um at each end, columns at w + 0.48 um |
| cap_mim_m3_1  | (w + 1.86 um) · (l + 0.40 um)                          |
| pnp_05v5_W3p40L3p40 | 6.44 um by 6.44 um, the array step of the cell   |

The areas by block are listed below (`doc/records/datasheet_area.txt`). Wells, routing between blocks and pins are not counted.

| Block       | MOS (um²) | Resistors (um²) | Capacitors (um²) | PNPs (um²) | Area (um²) | Source   |
|-------------|-----------|-----------------|------------------|------------|------------|----------|
| Core        | 1,420     | 11,794          | 0                | 373        | 13,587     | estimate |
| OTA         | 4,915     | 210             | 3,885            | 0          | 9,010      | estimate |
| Start-up    | 213       | 325             | 123              | 0          | 661        | estimate |
| Output bank |           |                 |                  |            | 2,814      | layout (85.2 um by 33.0 um) |
| Total       |           |                 |                  |            | 26,073     | layout and estimate |

The same estimate gives 2,859 um² for the bank from its netlist, 1.6% above its layout. The core's 800 resistor units take 11,794 um², because each 1.98 um unit carries 5.82 um of heads. The core alone (13,587 um²) is within its target of 0.02 mm², and the whole IP comes to 0.026 mm².

## 8. What was run

`make datasheet-records` was run on the committed circuit with the present OTA, held by the start-up, and the core's vdd-referred cascode bias, and the records above are its output. The noise and the loop margins were run at the four sign-off corners, and the supply rejection, output impedance and resistor noise at tt only. Output 1 alone is measured in each bench. Nothing was run on mismatch samples or at the crossing corners.

## 9. Bench failures

The failures below were met while the benches were written.

| Failure                                                    | Cause                                                     | Fix                                   |
|------------------------------------------------------------|-----------------------------------------------------------|---------------------------------------|
| `.noise` aborted with "Too many iterations without convergence" | The input source named by `.noise` had no AC value      | vsup carries `ac 1`                   |
| `.noise` gave no noise vectors                             | KLU was selected as the matrix solver                     | `option sparse` in the noise decks    |
| The densities were empty                                   | `meas` does not take a noise plot                         | Read by point index, ten points a decade from 1 Hz |
| The noise totals file held a stray vector                  | `print all` also prints vectors made in the plot by `let` | The file is written before any `let`  |
