# Wicorr worst-case search

## 1. Design

The worst-case search finds where, over 1.62 V to 1.98 V and -40 C to 125 C, each figure of the IP is worst at one corner. The behavioural model is evaluated on a grid first, because it is cheap, and the transistors are then swept only at the points that the grid picks. The search is `wicorr/worst_case.py`, run as the command bench `worst_case` of the design-time configuration `benches/worst/worst.toml`. That configuration includes the specification's limits and corners, the cells and simulator options of the sign-off, and the crossing corners, so the bench can run at any of the 15 corners. It holds no row and CI does not run it.

The figures are listed in the table below. Every output is held at 0.9 V through 100 ohm, as in the sign-off benches.

| Figure         | Definition                                                                   |
|----------------|------------------------------------------------------------------------------|
| iout_min       | Lowest output current over the grid, with its supply and temperature          |
| iout_max       | Highest output current over the grid, with its supply and temperature         |
| tc_worst       | Largest box TC over -40 C to 125 C, one TC for each supply                    |
| reg_worst      | Largest change of the output from 1.62 V to 1.98 V, in % of its value at 1.62 V, one for each temperature, sign kept |

The model grid has 19 supplies in 20 mV steps and 34 temperatures in 5 C steps, the steps of the tc bench. The search ranks each figure from worst to best and keeps the worst and the runner-up. The runner-up of a current extreme is the worst point at another supply, because the transistor sweep at the worst supply already holds every temperature there. A regulation figure is ranked by its magnitude. Equal values go to the lowest supply and then the lowest temperature, whatever the order in which the grid is given, because the grid is sorted before it is evaluated.

## 2. Transistor sweeps

The range edges, 1.62 V and 1.98 V and -40 C and 125 C, are always added to the candidates, so a worst point that the model places away from an edge is still checked there. Each candidate supply gets a `.dc temp` sweep from -40 C to 125 C in 5 C steps, and each candidate temperature a `.dc` sweep of the supply source from 1.62 V to 1.98 V in 20 mV steps. The decks include the corner's header and netlist from signoff, the top cell and the output fixture, and are written into the bench's run folder with their logs and tables. The transistor figures are the worst of the four outputs over every swept point. The model is compared with the mean of the four outputs, because it carries no mismatch, and the bench prints the largest differences, model less transistors: `model_iout_diff_pct` (% of the transistor current), `model_tc_diff_ppm` and `model_reg_diff_pct` (percentage points).

A deck is run as `ngspice -b` in the run folder, one at a time, by `wicorr/ngspice.py`, which the model bench uses too. Under signoff, SPICE_USERINIT_DIR points ngspice at the sign-off's own settings, so the sweeps run in the mode of its benches. A non-zero exit, a log line that starts with `Error` or `Fatal`, an aborted sweep, a missing table, a short or garbled table, or a sweep column off the expected grid stops the command with a non-zero exit, and no figure is printed.

The companion bench `worst_edges` sweeps the transistors alone at the range edges (temperature sweeps at 1.62 V and 1.98 V, supply sweeps at -40 C and 125 C) and needs no model.

## 3. Results

`make worst-edges` runs `worst_edges` at all 15 corners and writes `doc/records/worst_edges.txt`, remade with the present OTA, the vdd-referred cascode bias and the redesigned start-up hand-over. Its figures, on the schematic with the extracted bank as the worst of the four outputs, are listed below. The bench sweeps both supply and temperature, so corners that differ only in those give equal figures and share a line.

| Corners                              | Lowest current (uA) | Highest current (uA) | Worst TC (ppm/C) | Worst regulation (%) |
|--------------------------------------|---------------------|----------------------|------------------|----------------------|
| tt                                   | 9.932, 1.62 V, 125 C | 10.030, 1.98 V, 35 C | 56.2, 1.98 V | +0.072, -40 C |
| ss_cold, ss_cold_198                 | 8.829, 1.62 V, 125 C | 8.917, 1.98 V, 35 C | 57.5, 1.98 V | +0.066, -40 C |
| ff_hot, ff_hot_162, ff_cold_162      | 11.468, 1.62 V, 125 C | 11.576, 1.98 V, 35 C | 53.0, 1.98 V | +0.082, -40 C |
| ss_hot, ss_rlow_cold, ss_rlow_hot    | 11.657, 1.62 V, 125 C | 11.767, 1.98 V, 35 C | 53.4, 1.98 V | +0.089, -40 C |
| ff_rhigh_cold, ff_rhigh_hot          | 8.686, 1.62 V, 125 C | 8.773, 1.98 V, 35 C | 56.8, 1.98 V | +0.071, -40 C |
| sf_cold, sf_hot                      | 9.918, 1.62 V, 125 C | 10.014, 1.98 V, 35 C | 55.4, 1.98 V | +0.090, -40 C |
| fs_cold, fs_hot                      | 9.940, 1.62 V, 125 C | 10.035, 1.98 V, 35 C | 54.2, 1.98 V | +0.067, -40 C |

The current is lowest at 1.62 V and 125 C, and it peaks at 35 C along each temperature sweep at 1.98 V. The worst TC lies at 1.98 V and the worst regulation at -40 C at every corner. With the start-up's hand-over redesigned the TC at 125 C rose at the fast corners (ff 48.0 to 53.0 ppm/C, fs 45.8 to 54.2 ppm/C, ff with resistors high 49.6 to 56.8 ppm/C) and fell at the slow ones (ss 59.2 to 57.5 ppm/C), and the lowest current at ff and fs moved from -40 C to 125 C. A worst point inside the supply range is not seen by this bench. Every figure equals that of `worst_case` at the same corner, so the model's candidates add no worse point there. With the first OTA and the resistor-made cascode gate the same bench gave the worst TC at 1.62 V at every corner, up to 60.3 ppm/C at fs, and the worst regulation at 125 C. The current stays within the specification's iout_corners limits of 8.0 uA to 12.5 uA and the TC within its limit of 120 ppm/C everywhere. The regulation figure here is the supply step alone at 0.9 V out, so it is smaller than the regulation row, which also sweeps the output voltage.

Most points of every sweep log "Dynamic gmin stepping failed" before ngspice's source stepping finds the operating point. No sweep stops there, and the figures agree with the sign-off benches.

`make worst-case` runs `worst_case` at every corner and writes `doc/records/worst_case.txt`, which was remade with the present OTA, the vdd-referred cascode bias and the redesigned start-up hand-over. Its transistor figures, the worst of the four outputs on the schematic with the extracted bank, are listed below.

| Corners                              | Lowest current (uA) | Highest current (uA) | Worst TC (ppm/C) | Worst regulation (%) |
|--------------------------------------|---------------------|----------------------|------------------|----------------------|
| tt                                   | 9.932, 1.62 V, 125 C | 10.030, 1.98 V, 35 C | 56.2, 1.98 V | +0.072, -40 C |
| ss_cold, ss_cold_198                 | 8.829, 1.62 V, 125 C | 8.917, 1.98 V, 35 C | 57.5, 1.98 V | +0.066, -40 C |
| ff_hot, ff_hot_162, ff_cold_162      | 11.468, 1.62 V, 125 C | 11.576, 1.98 V, 35 C | 53.0, 1.98 V | +0.082, -40 C |
| ss_hot, ss_rlow_cold, ss_rlow_hot    | 11.657, 1.62 V, 125 C | 11.767, 1.98 V, 35 C | 53.4, 1.98 V | +0.089, -40 C |
| ff_rhigh_cold, ff_rhigh_hot          | 8.686, 1.62 V, 125 C | 8.773, 1.98 V, 35 C | 56.8, 1.98 V | +0.071, -40 C |
| sf_cold, sf_hot                      | 9.918, 1.62 V, 125 C | 10.014, 1.98 V, 35 C | 55.4, 1.98 V | +0.090, -40 C |
| fs_cold, fs_hot                      | 9.940, 1.62 V, 125 C | 10.035, 1.98 V, 35 C | 54.2, 1.98 V | +0.067, -40 C |

With the present OTA the current still peaks at 35 C and is lowest at 1.62 V, but the worst TC lies at 1.98 V and the worst regulation at -40 C, where the first OTA had both at the other edge. Every current is within the specification's 8.0 uA to 12.5 uA and every TC within its 120 ppm/C. The model's worst points and its largest differences from the transistors at the candidates are listed below (model less transistors).

| Corners                              | Model's worst TC (ppm/C) | Model's worst regulation (%) | Current (%) | TC (ppm/C) | Regulation (points) |
|--------------------------------------|--------------------------|------------------------------|-------------|------------|---------------------|
| tt                                   | 56.2, 1.98 V | +0.073, -40 C | -0.003 | +0.09 | +0.001 |
| ss_cold, ss_cold_198                 | 57.6, 1.98 V | +0.067, -40 C | -0.003 | +0.06 | +0.001 |
| ff_hot, ff_hot_162, ff_cold_162      | 53.1, 1.98 V | +0.082, -40 C | -0.005 | +0.04 | +0.001 |
| ss_hot, ss_rlow_cold, ss_rlow_hot    | 53.5, 1.94 V | +0.093, -40 C | -0.013 | -0.11 | +0.003 |
| ff_rhigh_cold, ff_rhigh_hot          | 56.9, 1.98 V | +0.071, -40 C | +0.002 | +0.09 | +0.000 |
| sf_cold, sf_hot                      | 55.4, 1.94 V | +0.093, -40 C | -0.011 | -0.08 | +0.003 |
| fs_cold, fs_hot                      | 54.1, 1.98 V | +0.067, -40 C | +0.003 | -0.04 | +0.000 |

The model finds the point of the lowest and the highest current at every corner, the same as the transistors. It puts the worst TC at 1.94 V (ss with resistors low, and sf) where the transistors' lies at 1.98 V, within 0.11 ppm/C, and elsewhere, the worst regulation included, it finds the same supply and temperature. A first run, with a model that took its supply dependence from the legs and bank alone, put the highest current at 1.62 V and the worst regulation at -40 C with the wrong sign, and read the TC at fs 3.65 ppm/C low, so only the range edges found the transistors' worst regulation. The model now carries the OTA's systematic offset against supply, and the edges stay among the candidates (`doc/notes/model.md`, section 4).

Both targets record a failed corner too and then fail.
