# Wicorr core layout

## 1. Design

The core is drawn by `layout/wicorr_core.tcl`, which `make layout` (part of `make build`) runs in Magic beside the bank's script. The script draws three sections as cells of their own, each from the kit's generators with plain paint and via commands, places them, joins them on metal3 and metal4, and writes the flattened cell to `build/layout/wicorr_core.mag` and `.gds`. The picture `doc/wicorr_core_layout.png` is made from that GDS by `make layout-png`.

The resistor array fills the south part of the cell. The PNP array and the PMOS row sit side by side above it, and every port leaves on the north edge, which faces the OTA and the bank. The sections keep to metal2 and below, so the joins between them run on metal3 north and south and on metal4 east and west, over the sections. A p-tap guard ring on metal1 surrounds the whole core and is joined to the rings of the three sections. The sections are listed below.

| Section        | Outline (um)     | Contents                                                          |
|----------------|------------------|-------------------------------------------------------------------|
| Resistor array | 156.2 by 73.2    | 800 res_high_po units of R2a, R2b and R0, 184 dummy units, p-tap ring |
| PMOS row       | 116.7 by 19.5    | 11 leg units and 2 dummies in two rows, bias diode, sink          |
| PNP array      | 19.6 by 19.6     | 9 pnp_05v5_W3p40L3p40 cells                                       |
| Core           | 160.2 by 100.2   | 16,052 um² drawn, against 20,000 um² planned                      |

## 2. Sections

### 2.1 Resistor array

Each column of the array is ten res_high_po units (w = 1.41 um, l = 1.98 um) stacked by the generator with their contact heads shared, so a column is ten units in series and Magic extracts each unit on its own. The columns step by 1.89 um and the units by 5.79 um. There are 80 active columns. Positions 0 to 37 hold R2a at even and R2b at odd positions, positions 38 to 40 hold R0, and positions 41 to 79 hold R2a at odd and R2b at even positions. That gives 39 columns of R2a, 38 of R2b and 3 of R0, and the centroids of all three lie within half a column of the array's centre.

Each string runs through its own columns from west to east, entering its first column at the top and turning at alternate ends. The links between columns of one string jump over the columns of the other, so R2a's links run on metal1 and R2b's on metal2, in tracks within the end heads, and the three adjacent R0 columns join on li. R2a starts at node A (na) at the top of position 0 and ends on vss at the bottom of position 79, R2b starts at node B (nb) at position 1 and ends on vss at the top of position 78, and R0 runs from nb at position 38 to the Q2 emitters (e2) at the bottom of position 40. A metal2 bus over the top dummy row joins nb's two starts.

Both taps lie in the sixteenth column of their string, in neighbouring columns (positions 30 and 31). The tap of R2a is 156 units below na and that of R2b 152 units below nb, so in columns of ten units they fall six units and two units into their columns, and no order or direction of the strings puts them on the same row. They sit four rows apart, both in the middle of the array.

A dummy column of ten units stands at the west and east ends, and a row of 82 separate dummy units lies above and below the array. Every dummy head is tied by metal1 plates to the ring, so each dummy has both ends and its body on vss and LVS drops it as shorted.

### 2.2 PMOS row

The row has 13 columns at a pitch of 7.0 um, each holding a mirror unit (pfet_01v8, w = 5, l = 4) below its cascode (pfet_01v8_lvt, w = 40, l = 1, drawn as four fingers of 10 um). The columns from west to east are a dummy, sns, a1, b1, ref1, ref2, cas, ref3, ref4, b2, a2, ota and a dummy, so the a, b and ref legs all have their centroid on the cas column. The dummies have gate, source and drain on vdd. The mirror gates share a metal2 line (vbp) under the row, the mirror sources a wide metal2 vdd line, and the cascode gates a metal1 line (vcp) over the row. Each cascode's three drain straps land on one of four metal2 tracks over the cascode row (na, nb, iref, and one shared by isense, icas and iota).

The whole row lies in one nwell closed by an n-tap ring on vdd. The bias diode (pfet_01v8_lvt, w = 0.5, l = 4.5) sits inside the well east of the row, and the sink (nfet_01v8, w = 3, l = 16) outside it in a p-tap ring of its own, with its gate on the iota track.

### 2.3 PNP array

The nine PNP cells are the kit's fixed cell, placed at its own array step of 6.44 um, at which the collector rings of neighbours merge into one p-tap ring and the bases stay 1.27 um apart (nwell.2a). Q1 is in the centre and the eight Q2 cells around it. A metal1 loop through the outer cells joins the eight Q2 emitters, and Q1's emitter and the loop leave south on metal2 side by side. Each base is tied to the collector ring on all four sides, and a metal1 strap with contacts closes the ring.

## 3. Routing

The joins between the sections are listed below.

| Net            | Layer            | Path                                                                |
|----------------|------------------|---------------------------------------------------------------------|
| na             | metal3, metal4   | Bus over the gap between the array and the upper sections, from R2a's start to Q1's emitter and the a legs |
| nb             | metal3, metal4   | Bus over the gap, from R2b's and R0's starts to the b legs          |
| e2             | metal3, metal4   | Riser from R0's end over the array, then a bus over the gap to the Q2 emitters |
| ina, inb       | metal3           | Straight from each tap head to the north edge, over the array and the PMOS row |
| vss            | metal1, metal3   | Outer ring joined to the array's ring, the PNP ring and the sink's ring; metal3 from the array's ring to the PNP ring and the sink's ring |
| vdd, vbp, vcp, iref, icas, iota, isense | metal3 | From the PMOS row's pins to the north edge |

Every port is labelled on metal3 at the north edge, and na, nb and e2 are labelled on their buses, so the extracted netlist keeps the schematic's names for them and a bench can probe them.

## 4. Checks

The drawn core is signed off by its own configuration, `signoff/core.toml`, whose whole run (`make check`) gives the results below. The extracted netlist is capacitance only.

| Check   | Result                                                                    |
|---------|---------------------------------------------------------------------------|
| DRC     | No violation in Magic's full rules and in the kit's KLayout deck, one thread |
| LVS     | 41 devices and 24 nets match, once parallel fingers and series units are merged and the shorted dummies dropped (1,060 devices extracted) |
| pex     | 1,177 fF of wiring capacitance                                            |
| spec    | leg_tc met at every corner (section 5)                                    |
| faults  | core_tap_column_off caught by LVS                                         |
| lock    | Pass, and the configuration's limits are its own                          |

The planted fault of the configuration, `core_tap_column_off`, puts the ina tap and its riser on the next R2a column at the same head, so ina lies 164 units below na in place of 156. LVS finds the two R2a segments 5.1% and 3.4% off and fails. The row leg_tc, the box TC of one leg's current from -40 C to 125 C with the core alone and an ideal error amplifier (`benches/blocks/core_leg.sp`), is 53.4 ppm/C to 57.8 ppm/C over the four corners on the extraction, against the specification's 120 ppm/C for the output.

## 5. Extracted against schematic

The extraction adds 1,177 fF of wiring capacitance in all, of which most sits on the internal nodes of the resistor strings and on the supplies. The nets that the loop sees carry little, as listed below, and the schematic's wire-load estimates of 60 fF on vbp and on vcp are gone from the netlist.

| Net           | Wiring (fF) | Schematic estimate (fF) |
|---------------|-------------|-------------------------|
| vbp           | 38.0        | 60                      |
| vcp           | 83.3        | 60                      |
| na            | 39.4        |                         |
| nb            | 49.9        |                         |
| e2            | 28.0        |                         |
| ina, inb      | 8.5, 10.6   |                         |
| iref          | 32.1        |                         |

The rows below compare the last sign-off run on the schematic core (with its estimates, and the extracted bank) with the run on the extracted core and bank, as the benches now simulate it (section 6.5). Each figure is the worst over the four corners, or over the eleven crossings where marked, from `make check`. DC and temperature figures do not move, because the extraction adds capacitance only. The mismatch rows move because the drawn cascodes are four fingers each and the dummies are devices of their own, so the kit draws other parts under the same seeds.

| Row              | Schematic core | Extracted core | Unit  |
|------------------|----------------|----------------|-------|
| iout_typical     | 10.027         | 10.027         | uA    |
| iout_corners     | 8.846 to 11.657 | 8.846 to 11.657 | uA   |
| tc               | 57.5           | 57.5           | ppm/C |
| regulation       | 0.100          | 0.101          | %     |
| mismatch (sigma) | 0.326          | 0.348          | %     |
| startup          | 9.91           | 9.90           | us    |
| phase_margin     | 85.8           | 82.8           | deg   |
| phase_margin, crossings | 85.6    | 82.6           | deg   |
| iq               | 41.2           | 41.2           | uA    |
| model_agreement  | 0.0015         | 0.0015         | %     |
| iout_spread      | 0.0238         | 0.0234         | ratio |
| tc_yield         | 1              | 0.967          | ratio |
| tc_mean          | 71.5           | 72.4           | ppm/C |
| startup_peak     | 1.85           | 1.85           | ratio |
| startup_collapse | 4.21           | 4.15           | us    |
| startup_seeds    | 6.99           | 6.88           | us    |
| startup_seeds_peak | 1.91         | 1.93           | ratio |
| line_step        | 1.23           | 1.19           | %     |
| line_recovery    | 0.41           | 0.43           | us    |
| line_small       | 2.03           | 1.79           | %     |
| pulldown_peak    | 0.32           | 0.32           | nA    |
| psrr_worst       | -2.58          | -3.63          | dB    |
| psrr_worst, crossings | -1.10     | -1.74          | dB    |

The phase margin falls by 2 to 3 degrees at every corner, from 85.8 to 82.8 at ss_cold and from 91.4 to 89.3 at ff_hot, and the supply rejection and the 100 ns supply step improve at the cold corners. Both come with the change of the loop's load: vcp carries more capacitance than its estimate and vbp less, and the strings' capacitance loads nodes A and B. Which of these moves them was not isolated. The leg row of `signoff/core.toml` gives 57.83 ppm/C at ss_cold on the schematic and on Magic's extraction alike.

## 6. Design-failure notes

### 6.1 A tap one unit off passes LVS

LVS merges the series units of each string between its named nodes and compares the merged lengths within 1%. A tap drawn one unit off changes the two segments of its string by 0.6% and 0.4%, so LVS matched a layout with ina on the wrong head (tried on a copy of the script). The output then falls to 9.714 uA at tt, 3.1% low, which only the extracted rows can see. The fault `core_tap_unit_off` in `signoff/wicorr.toml` plants exactly this, with `make layout` as its build, and row iout_typical fails under it. The LVS fault of `signoff/core.toml` moves the tap a whole column.

### 6.2 Planted faults on a drawn core

Once the core has its layout key, a patch on `circuits/wicorr_core.spice` alone no longer reaches the rows. `model_q2_cell_missing` now patches the generator, the netlist and the layout script, where q2_8's place in the PNP array is left empty, and its build remakes the layout. LVS then matches seven Q2 cells on both sides, and model_agreement fails at 4.39% at tt. Before the key went in, `signoff run --only faults` was run on every configuration in a copy of the project. The faults of `signoff/bank.toml` and `signoff/core.toml` were caught. The first run of `signoff/wicorr.toml` was stopped by signoff's 60-minute limit, because it ran beside `make check` and was given one core. Run again with `-j 16`, it caught four of its five faults (model_agreement 4.39% under `model_q2_cell_missing`), and `startup_pulldown_off` stayed the listed miss of `signoff/pending`. `signoff/crossings.toml` has no faults.

### 6.3 Taps not on one row

The plan put both taps at the same position. In columns of ten units a tap's row is set by its count from the string's start modulo ten, 156 for R2a and 152 for R2b, so no order or direction of the columns puts them on one row. They sit in neighbouring columns, four rows apart.

### 6.4 Fixed bounding box from the ring generator

`sky130::guard_ring` leaves a FIXED_BBOX property on the cell that it draws in, so the parent saw the ring's box in place of the section's outline. Each section that draws a ring clears the property.

### 6.5 Extracted core slows every bench

With Magic's extraction of the core every sign-off bench took two to three times as long as with the schematic core, and `make check` took 79 minutes (beside other runs), against the 30 minutes that CI aims at. The extraction adds about 2,900 capacitors, of which 2,050 couple two nets and 1,729 couple two inner nets of the resistor strings, mostly neighbouring heads of the interleaved columns. Those couplings fill in the matrix that the solver factors. Four changes were made, each tried first on single runs side by side:

| Change | Effect on single runs |
|--------|-----------------------|
| `.option klu` in the sign-off and record decks, not in the noise decks, because KLU breaks .noise | about half the time, same figures to five digits |
| The benches simulate `build/extracted/wicorr_core_lumped.spice`, Magic's netlist with every coupling between two inner string nets split into one capacitor to vss from each net (`make extract`, `wicorr/lump.py`) | a start-up run about a third shorter than on Magic's netlist as it is |
| Start-up transient steps may grow to 100 ns, line steps to 20 ns | start-up a fifth shorter, line about a third of the time, figures within 1% |
| `make check` runs the configurations at once, and `signoff/wicorr.toml` with three times the cores, which its faults share out | each start-up fault reruns its sixteen runs several at a time |

Moving a coupling to vss keeps each net's whole load and drops only the coupling between two string heads, whose voltages differ by a few millivolts. The lumped netlist holds 1,465 fF of wiring against Magic's 1,177 fF (the sums of their capacitors, `make extract`), because the 287 fF of moved couplings now load both of their nets. signoff checks that it matches the schematic and holds at least half of Magic's capacitance, and `signoff/core.toml` signs off Magic's own netlist. With all four changes `.ci/run` took 29 min 8 s in a fresh clone on 8 cores (the README gives the run), against the 30 minutes that CI aims at. The extracted OTA and start-up will add to it.

### 6.6 Records that read devices by name

The extracted core keeps the names of its nets but not of its devices, so the decks that read a core device by its instance name (the OTA headroom, start-up release, core TC steps, mismatch contributions, headroom and noise shares) run on the schematic, with `--schematic` in their make targets. Their DC solutions are those of the extraction, because the extraction adds capacitance only. The noise estimate leaves out the wiring capacitance of the core.

## 7. Open items

The OTA and the start-up are not drawn yet, so the top cell still holds the wire-load estimates between blocks, and `startup_pulldown_off` patches the start-up's netlist alone.
