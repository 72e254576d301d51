# Sign-off benches

## 1. Design

Each bench is a plain ngspice deck in `benches/` that instantiates the top cell `wicorr`, except `loop.sp`, which uses `opened.spice`. That subcircuit joins the leaves and wire loads as the top cell does but brings the OTA's output and non-inverting input out as pins, so the loop bench can place its probe between the OTA output and vbp, and the block bench `startup_skew.sp` an offset source at the OTA input. The supply is fed through 1 ohm with 100 nF of board decoupling. The dc, tc, mismatch and quiescent benches hold each output at 0.9 V through 100 ohm (`fixture.spice`). The regulation bench holds all four outputs from one swept source through separate ammeters, so the pins see exactly 0.45 V to 1.5 V. The start-up bench loads each output with a diode-connected pfet_01v8_lvt, as a user's PMOS mirror input would, and 200 fF of routing.

The start-up bench runs two copies of the circuit in one transient. The ramp copy sees a 10 us supply ramp from 0 V. The zero-state copy has its supply at the final value, and vbp is held at vdd by `.ic` for the transient's operating point only, so it starts from the zero-current state. The settled value of each output is the deck's own DC solution of the same circuit at the final supply, which `op` finds with `.ic` ignored. The transient runs 50 us past the ramp.

## 2. Figures and where they are computed

The benches print the figures in the table below. The box TC, the settling time and the output deviation from the mean are computed by `wicorr/post.py` from tables that the decks write, and the other figures are measured in the decks.

| Bench      | Figure          | Computed by   | Definition                                                                 |
|------------|-----------------|---------------|----------------------------------------------------------------------------|
| dc         | iout_ua         | deck          | Each output at 0.9 V                                                       |
| tc         | tc_ppm          | post          | (Imax - Imin) / (Imean · 165 C), .dc temp from -40 C to 125 C in 5 C steps   |
| regulation | dev_pct         | deck          | Largest change from the 1.8 V, 0.9 V value over the 5 x 8 grid of supply and output |
| mismatch   | outN_pct        | post          | Each output against the mean of the four, one value per sample             |
| mismatch   | mean_ua         | post          | Mean of the four outputs, whose spread over the samples is the untrimmed spread |
| startup    | settle_us       | post          | Last exit from the 5% band less the ramp end (or the release), never below 0 |
| loop       | pm_deg          | deck          | Tian's probe, 180 degrees plus the loop-gain phase at 0 dB                   |
| quiescent  | iq_ua           | deck          | Mean supply current from 10 us to 20 us of a transient                     |

An output whose last sample lies more than 2% from its DC value, or whose DC value lies outside 8.0 uA to 12.5 uA, is given the whole span after the start as its settling time, so a stuck or slow start fails the row. The extractor refuses a transient shorter than 40 us after the start.

## 3. Design-failure notes

**Vectors left in the operating-point plot.** The first regulation deck took its reference currents with `let` after `op` and used them after the `dc` sweep. ngspice keeps such vectors in the plot of the analysis before, so every deviation failed to evaluate (`signoff sim ... regulation --corner tt` on stand-in cells). The reference values are now kept in shell variables with `set`.

**Trapezoidal ringing in the start-up transient.** With the default trapezoidal integration, the output currents of the zero-state copy rang between about 9.5 uA and 10.5 uA on alternate time steps while every node sat at its DC value (scratch run c_tt_27_1.8_zero of the start-up cell, tt, 27 C). That spans the 5% band, so the start-up decks integrate with gear.

**.dc temp against .op.** With the default reltol, `.op` at 125 C came out 0.04% above the `.dc temp` sweep at the same temperature in the core's block bench. The configuration sets reltol to 1e-5, and `doc/records/dc_temp_against_op.txt` shows the two agreeing to 0.001% at -40 C and 125 C on the whole circuit.
