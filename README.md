# Wicorr

Wicorr is a bandgap-derived bias-current IP for sensor-interface and body-control chips on SKY130. It sinks four 10 uA currents from 1.8 V devices over a 1.62 V to 1.98 V supply and -40 C to 125 C, and its temperature coefficient holds at the low supply edge. The core is a current-mode (Banba) bandgap. Each branch carries Vbe over R2 plus ΔVbe over R0, and a PMOS-input two-stage Miller OTA holds the two branch nodes equal through taps at three fifths of the height of the R2 strings, so its inputs stay inside the common-mode range of a pfet_01v8_lvt pair when slow and cold. The OTA's output device and its Miller path are referred to vdd, so the gate line of the PMOS legs follows the supply and the outputs hold through supply steps. The legs' pfet_01v8_lvt cascodes take their gate from an lvt diode one Vsg below vdd, so the mirror drains follow the supply as well. A copy of the branch current feeds a wide-swing cascoded NMOS bank with four outputs. A weak pull-down on vbp and a switch on the cascode gate start the core while the OTA is held biased with its output at the edge of conduction, and both let go promptly once the core conducts, with the OTA's sink already running. The core still falls well below its final current after a release before it settles, an open item listed in `signoff/pending`.

## 1. Block diagram

The four leaf cells are joined by the top cell `wicorr`, as below. The core and the bank are drawn, and every bench simulates their extracted layouts.

```
 vdd ──┬──────────────┬──────────────────────┬─────────
       │              │ vbp                  │
  ┌────┴─────┐  vbp   │              ┌───────┴───────┐
  │ startup  ├────────┤              │ ota           │
  │ pull-down│◄─isense┤         inb ─► inp  two-stage│
  │      vcp ├─vcp────┤              │               │
  │     gate ├─hold───┼──────────────► hold   Miller │
  └──────────┘  ┌─────┴──────────┐   │ output on vdd │
                │ core (drawn)   ├───► inn           │
                │ Q1 ‖ R2a       │ina└───────▲───────┘
                │ R0 + 8 Q2 ‖ R2b│           │ iota
                │ cascoded PMOS  ├───────────┘
                └──┬─────────┬───┘
              iref │    icas │
                ┌──┴─────────┴───┐
                │ bank (drawn)   ├──► iout1 iout2 iout3 iout4
                └────────┬───────┘
 vss ────────────────────┴──────────────────────────────
```

## 2. Ports

The IP has one supply and four sink outputs.

| Port           | Direction    | Range            | Function   |
|----------------|--------------|------------------|------------|
| vdd            | supply       | 1.62 V to 1.98 V | Supply     |
| vss            | ground       | 0 V              | Ground     |
| iout1 to iout4 | output, sink | 0.45 V to 1.5 V  | 10 uA sink |

## 3. Results

Every figure in the tables below comes from the whole sign-off run that `make check` makes (`signoff run` on each configuration in `signoff/`), run in a fresh clone of the committed project on 2026-12-26. A figure in the text names the make target that made it. The OTA and start-up are simulated as schematics, with junction areas and wire-load estimates, and the core and the output bank as their extracted layouts (capacitance only), so the source of every figure is the extracted core and bank with the schematic OTA and start-up. Nothing is trimmed. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 C, low) and ss_hot (ss, 1.62 V, 125 C, low). The worst value over the four outputs is given.

### 3.1 Specification rows

The rows of the specification are listed below (`signoff/wicorr.toml`, table `build/signoff/wicorr/spec/table.md`).

| Row              | Limit          | tt     | ss_cold | ff_hot | ss_hot | Unit  | Source                  |
|------------------|----------------|--------|---------|--------|--------|-------|-------------------------|
| iout_typical     | 9.8 to 10.2    | 10.027 |         |        |        | uA    | extracted core and bank |
| iout_corners     | 8.0 to 12.5    | 10.027 | 8.846   | 11.475 | 11.657 | uA    | extracted core and bank |
| tc (1.62, 1.98 V)| at most 120    | 56.2   | 57.5    | 53.0   | 53.4   | ppm/C | extracted core and bank |
| tc_stretch       | at most 60     | 56.2   | 57.5    | 53.0   | 53.4   | ppm/C | extracted core and bank |
| regulation       | at most 1      | 0.092  | 0.086   | 0.099  | 0.101  | %     | extracted core and bank |
| mismatch (sigma) | at most 1      | 0.348  |         |        |        | %     | extracted core and bank |
| startup          | at most 20     | 7.64   | 7.71    | 9.90   | 7.06   | us    | extracted core and bank |
| phase_margin     | at least 50    | 85.8   | 82.8    | 89.3   | 89.0   | deg   | extracted core and bank |
| iq               | at most 60     | 41.2   |         |        |        | uA    | extracted core and bank |
| model_agreement  | at most 1      | 0.0015 |         |        |        | %     | model                   |

The start-up row is the worst of the supply-ramp and zero-state starts at -40 C and 125 C and at 1.62 V and 1.98 V. The project's own start-up rows, over the same conditions and at ss_cold on 30 fixed seeds, are listed below (`signoff/wicorr.toml`). The startup bench also pulls vbp to vdd for 1 us from the operating point, and startup_collapse times the recovery from the end of that pull.

| Row                | Figure                                                  | Goal        | tt    | ss_cold | ff_hot | ss_hot | Unit  |
|--------------------|---------------------------------------------------------|-------------|-------|---------|--------|--------|-------|
| startup_peak       | Peak over final, every case and output                  | at most 2.5 | 1.61  | 1.77    | 1.46   | 1.85   | ratio |
| startup_collapse   | Back within 5% after a 1 us pull of vbp to vdd          | at most 20  | 3.79  | 4.15    | 3.44   | 3.27   | us    |
| startup_seeds      | Power-up settling, each of 30 seeds, -40 C, 1.98 V      | at most 20  |       | 6.88    |        |        | us    |
| startup_seeds_peak | Peak over final, each of the same 30 seeds              | at most 2.5 |       | 1.93    |        |        | ratio |

Before the start-up's hand-over was redesigned the starts peaked at 4.02 to 14.5 times final (`make peak` on that design). The start-up design notes, section 5, give the figures, and `make seeds` runs the bench on 30 seeds at tt and ff_hot at both temperature and supply ends. The model_agreement row is the worst error of the behavioural model against the whole circuit at five temperatures from -40 C to 125 C.

### 3.2 Mismatch

The project's own rows over 30 fixed-seed samples at tt are listed below (`signoff/wicorr.toml`).

| Row         | Figure                                                   | Limit         | Result  |
|-------------|----------------------------------------------------------|---------------|---------|
| iout_spread | Sigma over mean of the untrimmed current                 | at most 0.025 | 0.0234  |
| tc_yield    | Share of samples whose four outputs hold 120 ppm/C       | at least 0.9  | 0.967   |
| tc_mean     | Mean of the worst output's TC                            | at most 80    | 72.4    |

Over 200 fixed-seed samples at tt on the extracted core and bank (`make mismatch-records`), the worst output's TC has a median of 67.9 ppm/C, a 90th percentile of 87.5 ppm/C and a worst sample of 172.6 ppm/C, and 198 of the 200 samples are within 120 ppm/C. The worst sample is also the one of highest current (10.72 uA), whose outputs fall by 2.8% from -40 C to 125 C. The untrimmed current, the mean of the four outputs, has a mean of 10.037 uA, spans 9.374 uA to 10.720 uA and has a sigma of 2.23%. The contribution of each device group to both spreads is in `doc/records/mismatch_contributions_tt.txt`, and the block note `doc/notes/core_ota.md` explains the sizing that follows from it. The behavioural model, with each block's errors drawn from 100-sample block runs, predicts a current sigma of 2.11%, a median TC of 67.5 ppm/C, a 90th percentile of 85.4 ppm/C and a worst of 116.2 ppm/C over 400 draws (`make model-records`, `doc/records/model_mismatch_tt.txt`). model_agreement is 0.0028% or less at the four corners on the extracted core and bank (`make model-records`).

### 3.3 Crossings

The main rows are also judged at eleven crossings of process, supply, temperature and resistor corner (`signoff/crossings.toml`, corners in `signoff/include/crossing_corners.toml`). The worst figure over the crossings is given below.

| Row          | Limit        | Worst           | Crossing                             | Unit  |
|--------------|--------------|-----------------|--------------------------------------|-------|
| iout_corners | 8.0 to 12.5  | 8.691 and 11.665 | ff_rhigh_hot and ss_rlow_cold       | uA    |
| tc           | at most 120  | 57.5            | ss_cold_198, 1.98 V                  | ppm/C |
| tc_stretch   | at most 60   | 57.5            | ss_cold_198, 1.98 V                  | ppm/C |
| regulation   | at most 1    | 0.114           | sf_cold, -40 C                       | %     |
| startup      | at most 20   | 11.95           | ff_rhigh_cold, 125 C, 1.62 V         | us    |
| startup_peak | at most 2.5  | 2.10            | fs_cold, -40 C, 1.98 V               | ratio |
| startup_collapse | at most 20 | 4.35          | ff_rhigh_cold, 125 C, 1.62 V         | us    |
| phase_margin | at least 50  | 82.6            | sf_cold                              | deg   |
| line_step    | at most 20   | 1.40            | sf_cold                              | %     |
| line_recovery| at most 5    | 0.40            | sf_cold                              | us    |
| line_small   | at most 10   | 1.69            | sf_cold                              | %     |
| pulldown_peak| at most 50   | 0.36            | sf_hot                               | nA    |
| psrr_worst   | at most 0    | -1.74           | sf_cold                              | dB    |

The TC, regulation and start-up rows set or sweep the temperature themselves and run at the six cold crossings, and the supply-step rows set their own supply and skip the two crossings that differ from a sign-off corner only in supply.

Every MOS outside the bank dummies, the start-up's detector and bias chain and the OTA's hold switches is saturated at the four corners and the eleven crossings (`make saturation`, `doc/records/saturation.txt`, on the schematics, whose operating points the extraction leaves alone; made before the core was drawn). The least margins are 39.1 mV on the isense cascode at ff, 1.62 V and 125 C, 50.1 mV on the OTA (a first-stage cascode at ss_rlow_cold) and 128 mV on the core mirror units at sf, 1.62 V and -40 C, where the resistor-made cascode gate left them 25.8 mV. The cascode gate vcp is 0.515 V or more, and its sink keeps 384 mV or more. The OTA's input pair keeps 329 mV or more.

### 3.4 Worst case over supply and temperature

The worst-case search sweeps the model over 1.62 V to 1.98 V and -40 C to 125 C at all 15 corners and the transistors at its candidates and at the range edges (`make worst-case`, `doc/records/worst_case.txt`, extracted core and bank). The output is lowest at 1.62 V and highest at 1.98 V and 35 C at every corner, and the supply step is largest at -40 C. The output spans 8.686 uA (ff, resistors high, 1.62 V, 125 C) to 11.767 uA (ss, resistors low, 1.98 V, 35 C), the worst TC is 57.5 ppm/C at ss, resistors high, and 1.98 V, and the supply step from 1.62 V to 1.98 V moves the output by at most 0.090% (sf, -40 C). The model finds the same points of lowest and highest current and differs from the transistors by at most 0.013% of current and 0.11 ppm/C of TC.

### 3.5 Drawn blocks

The core is drawn by `layout/wicorr_core.tcl` in Magic from the kit's generators and signed off on its own (`signoff/core.toml`): DRC clean in Magic's full rules and the kit's KLayout deck, LVS matched, 1,177 fF of wiring, and its row `leg_tc` (one leg's box TC with the core alone and an ideal error amplifier, at most 120 ppm/C) met at 57.8 ppm/C or less. Its area is 16,052 um² (160.2 um by 100.2 um), against the 20,000 um² planned. The R2a and R2b units are interleaved by column in one array with R0 at its centroid and dummies at every edge, the PMOS legs stand in one common-centroid row, and the nine PNP cells form a 3x3 array with Q1 in the centre. The layout is shown in `doc/wicorr_core_layout.png`, and `doc/notes/core_layout.md` describes it and what the extraction moved.

The bank is drawn by `layout/wicorr_bank.tcl` in Magic from the kit's generators and signed off on its own (`signoff/bank.toml`): DRC clean in Magic's full rules and the kit's KLayout deck, LVS matched, and its row `compliance` (each output's change over 0.45 V to 1.5 V, at most 0.5%) met at 0.048% or less. Its area is 2,814 um² (85.2 um by 33.0 um), of which 1,430 um² is gate by the netlist's device sizes. The layout is shown in `doc/wicorr_bank_layout.png`.

### 3.6 Datasheet

The datasheet, `doc/datasheet.md`, gathers these figures with the rest, each marked model, schematic or extracted and named by its run. The figures that only the datasheet runs give are listed below at tt (`make datasheet-records`, extracted core and bank, the noise on the schematics, area by estimate outside the drawn core and bank).

| Figure                                          | tt     | Unit   |
|-------------------------------------------------|--------|--------|
| Gain margin (16.1 to 17.0 over the four corners) | 16.3   | dB     |
| Output resistance, lowest over 0.45 V to 1.5 V  | 75.1   | Mohm   |
| Supply rejection, (Δi/i)/(Δvdd/vdd) at 1 kHz    | -51.1  | dB     |
| Output noise, 1 Hz to 1 MHz, estimate           | 13.0   | nA rms |
| Area, drawn core and bank, and estimate         | 28,537 | um²    |

### 3.7 Supply steps

The project's supply-step rows are listed below (`signoff/wicorr.toml`). The line bench steps the supply behind 1 ohm, times each edge 10% to 90% at the vdd pin and takes each final value from its own DC solution at the new supply. The supply rejection row meets its goal at every corner and crossing, but not its design target of -3 dB at two cold crossings (sf_cold and ss_rlow_cold), which stands in `signoff/pending` with its reason.

| Row           | Figure                                                   | Goal        | tt    | ss_cold | ff_hot | ss_hot | Unit |
|---------------|----------------------------------------------------------|-------------|-------|---------|--------|--------|------|
| line_step     | Largest change, 1.62 V to 1.98 V and back, 1 us edges     | at most 20  | 0.97  | 1.19    | 0.82   | 0.89   | %    |
| line_recovery | Back within 1% after the end of each 1 us edge            | at most 5   | 0     | 0.43    | 0      | 0      | us   |
| line_small    | Largest change, 1.75 V to 1.85 V and back, 100 ns edges   | at most 10  | 1.41  | 1.79    | 1.14   | 1.24   | %    |
| pulldown_peak | Start-up pull-down current through both steps            | at most 50  | 0.26  | 0.29    | 0.32   | 0.30   | nA   |
| psrr_worst    | (Δi/i)/(Δvdd/vdd), worst from 10 kHz to 10 MHz            | at most 0   | -7.15 | -3.63   | -8.67  | -7.75  | dB   |

With the first OTA, whose output stage was an NMOS device to vss, the 1 us step moved the outputs by 70.0% at tt and 90.3% at ss_cold, and the 100 ns step by 41.6% and 51.5% (`make line-records`, `doc/records/line_before_after.txt`). The design is described in the OTA design notes (`doc/notes/ota.md`).

## 4. Use

The project needs these tools, all on the `chip` machine image: `signoff` (the project's sign-off command), ngspice, Magic, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 and GNU make. `signoff run` judges every row of a configuration at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the benches at the typical corner with a table of results:

```
bash scripts/setup.sh && make typical
```

The tests, which build everything (the core and bank layouts and the core's extraction included), run the extractor tests, run `signoff run` whole on `signoff/wicorr.toml`, `signoff/bank.toml`, `signoff/core.toml` and `signoff/crossings.toml`, and print `signoff/pending`. `.ci/run` in a fresh clone took 29 min 8 s on 8 cores on 2026-12-26, within the 30 minutes that CI aims at but with little to spare, because every bench now simulates the extracted core (core layout notes, section 6.5). `signoff/wicorr.toml` ended SIGNOFF OPEN for the listed fault miss, and the other three ended SIGNOFF PASS:

```
bash scripts/setup.sh && make check
```

The runs that CI does not make are make targets that write their results to `doc/records`, each headed by its command. `make records` runs the block benches (OTA headroom, core TC with R2/R0 stepped, start-up release at every corner, skewed-offset starts) and the two start-up targets below. `make peak` records the settling time, collapse recovery and peak output current of every start-up case at the four corners, `make seeds` the same bench on 30 mismatch seeds at tt and ff_hot at both temperature and supply ends, `make saturation` the Vds less Vdsat of every MOS at every corner and crossing, and `make mismatch-records` the contribution table and the 200-sample TC and current statistics. `make layout-png` remakes the layout pictures. `make model-records` runs the model bench at the four corners and the model's block runs under mismatch, `make worst-case` the worst-case search at every corner, `make worst-edges` the transistors alone at the range edges, `make datasheet-records` records the noise, loop margins, supply rejection, output impedance and area, and `make plots` draws the datasheet plots in `doc/plots`. `make line-records` runs the line bench on 30 fixed-seed samples at ss_cold, the vbp tracking bench at every corner, and the line bench at tt and ss_cold with the first OTA and with the present one, and draws `doc/plots/line_steps.png` from the last four runs.

## 5. Contents

The files are laid out as below.

| Path                | Contents                                                              |
|---------------------|-----------------------------------------------------------------------|
| circuits/           | Cell netlists. The core is typed out by `gen_core.py`, the rest are hand-written |
| layout/             | Core and bank layout scripts for Magic and the script of their pictures |
| benches/            | Sign-off decks, one for each bench, and their shared fixtures         |
| benches/blocks/     | Block benches, run with `signoff sim benches/blocks/blocks.toml`      |
| benches/mismatch/   | Mismatch contribution and headroom benches, with their own configuration |
| benches/model/      | Block decks of the behavioural model, and its mismatch configuration  |
| benches/datasheet/  | Datasheet benches (noise, supply rejection, output impedance, loop margins, plots) |
| benches/worst/      | Worst-case command benches, run with `signoff sim benches/worst/worst.toml` |
| benches/steps/      | The first OTA (NMOS output), kept for the before-and-after line records |
| wicorr/             | Behavioural model, its bench and mismatch draws, the worst-case search, the ngspice runner, and the extractors (box TC, settling, line steps, peak, saturation, samples, noise shares, area, plots) |
| tests/              | Extractor tests, their cases, and the planted faults                  |
| signoff/            | Sign-off configurations, the locked limits and the pending list       |
| doc/                | Datasheet (`doc/datasheet.md`), design review, block design notes, recorded runs, plots and the layout pictures |

The planted faults are `startup_pulldown_off`, `ota_inputs_swapped`, `model_q2_cell_missing`, `ota_miller_to_vss` and `bias_start_gate_on_vss` (`signoff/wicorr.toml`, each must fail a row), `core_tap_unit_off` (`signoff/wicorr.toml`, a tap one unit off that LVS passes and iout_typical must fail), `bank_riser_via_missing` (`signoff/bank.toml`, must fail LVS) and `core_tap_column_off` (`signoff/core.toml`, must fail LVS). `model_q2_cell_missing` and `core_tap_unit_off` patch the layout script, and their build remakes the layout. `startup_pulldown_off` no longer fails its row, because the OTA's sink also starts the core, and it stands in `signoff/pending` as a listed miss, so `signoff/wicorr.toml` ends SIGNOFF OPEN rather than PASS. The block notes in `doc/notes` name the bench or make target behind each figure.
