# Wicorr

Wicorr is a bandgap-derived bias-current IP for sensor-interface and body-control chips on SKY130. It sinks four 10 uA currents from 1.8 V devices over a 1.62 V to 1.98 V supply and -40 C to 125 C, and its temperature coefficient holds at the low supply edge. The core is a current-mode (Banba) bandgap. Each branch carries Vbe over R2 plus ΔVbe over R0, and a PMOS-input two-stage OTA holds the two branch nodes equal through taps at half the height of the R2 strings, so its inputs stay inside the common-mode range of a pfet_01v8_lvt pair when slow and cold. A copy of the branch current feeds a wide-swing cascoded NMOS bank with four outputs. A weak pull-down starts the core and lets go once it conducts.

## 1. Block diagram

The four leaf cells are joined by the top cell `wicorr`, as below.

```
 vdd ──┬──────────────┬──────────────────────┬─────────
       │              │ vbp                  │
  ┌────┴─────┐  vbp   │              ┌───────┴───────┐
  │ startup  ├────────┤              │ ota           │
  │ pull-down│◄─isense┤         inb ─► inp  two-stage│
  └──────────┘  ┌─────┴──────────┐   │     Miller    │
                │ core           ├───► inn           │
                │ Q1 ‖ R2a       │ina└───────▲───────┘
                │ R0 + 8 Q2 ‖ R2b│           │ iota
                │ cascoded PMOS  ├───────────┘
                └──┬─────────┬───┘
              iref │    icas │
                ┌──┴─────────┴───┐
                │ bank           ├──► iout1 iout2 iout3 iout4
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

Every figure below is from the schematic (transistors with junction areas and wire-load estimates), untrimmed, from the whole `signoff run signoff/wicorr.toml` that `make check` makes (its table is `build/signoff/wicorr/spec/table.md`), run in a fresh clone of the committed project on 2026-12-25. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 C, low) and ss_hot (ss, 1.62 V, 125 C, low). The worst value over the four outputs is given.

| Row              | Limit          | tt     | ss_cold | ff_hot | ss_hot | Unit  | Source    |
|------------------|----------------|--------|---------|--------|--------|-------|-----------|
| iout_typical     | 9.8 to 10.2    | 9.996  |         |        |        | uA    | schematic |
| iout_corners     | 8.0 to 12.5    | 9.996  | 8.873   | 11.367 | 11.727 | uA    | schematic |
| tc (1.62, 1.98 V)| at most 120    | 54.1   | 53.4    | 55.5   | 56.1   | ppm/C | schematic |
| tc_stretch       | at most 60     | 54.1   | 53.4    | 55.5   | 56.1   | ppm/C | schematic |
| regulation       | at most 1      | 0.064  | 0.062   | 0.065  | 0.054  | %     | schematic |
| mismatch (sigma) | at most 1      | 0.357  |         |        |        | %     | schematic |
| startup          | at most 20     | 8.36   | 8.58    | 7.77   | 5.66   | us    | schematic |
| phase_margin     | at least 50    | 76.5   | 69.1    | 84.5   | 82.8   | deg   | schematic |
| iq               | at most 60     | 33.8   |         |        |        | uA    | schematic |
| model_agreement  | at most 1      |        |         |        |        | %     | not built |

The mismatch row is 30 fixed-seed samples at tt, and the worst of the four outputs is given (0.264% to 0.357%). In the same samples the mean of the four outputs, which is the untrimmed current, spans 9.08 uA to 10.63 uA with a sigma of 0.448 uA (4.5%). The start-up row is the worst of the supply-ramp and zero-state starts at -40 C and 125 C and at 1.62 V and 1.98 V. The bank is not drawn yet, so no figure is from an extracted layout, and the model is not built. Both stand in `signoff/pending`, which lists every row and part that is not met or not built.

## 4. Use

The project needs these tools, all on the `chip` machine image: `signoff` (the project's sign-off command), ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 and GNU make. `signoff run` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the benches at the typical corner with a table of results:

```
bash scripts/setup.sh && make typical
```

The tests, which build everything, run the extractor tests, run `signoff run signoff/wicorr.toml` whole and print `signoff/pending`:

```
bash scripts/setup.sh && make check
```

`make records` makes the runs that CI does not (the OTA headroom bench at ss_cold, the start-up deck on 30 mismatch seeds at -40 C, and the `.dc temp` check against single-temperature operating points) and writes them to `doc/records`.

## 5. Contents

The files are laid out as below.

| Path                | Contents                                                              |
|---------------------|-----------------------------------------------------------------------|
| circuits/           | Cell netlists. The core is typed out by `gen_core.py`, the rest are hand-written |
| benches/            | Sign-off decks, one for each bench, and their shared fixtures         |
| benches/blocks/     | Short block benches, run with plain ngspice from that folder          |
| wicorr/             | Box-TC, settling and mismatch extractors, run as the benches' post scripts |
| tests/              | Extractor tests, their cases, and the planted faults                  |
| signoff/            | Sign-off configuration, the locked limits and the pending list        |
| doc/                | Design review, block design notes and recorded runs                   |

The block notes in `doc/notes` name the runs behind their figures. A run called scratch there was made outside the repository and is not kept.
