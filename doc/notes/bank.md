# Wicorr output bank

## 1. Design

The bank is a wide-swing cascoded nfet_01v8 mirror. The core sources iref into the reference leg, whose bottom gate is tied to the top of its own cascode, so the iref node sits at one gate-source voltage of the bottom device. Four output legs repeat the reference 1:1. The cascode gate line is the drain of a separate diode fed by icas, which is sized with the cascode's body effect included. The bottom devices of all five legs therefore see the same drain voltage, and the outputs match the reference over the whole output range while both cascodes stay saturated.

The stack is sized at 125 C and 11.7 uA, where mobility is lowest and the current highest. At that corner and 0.45 V out, the bottom device gets about 0.30 V and the cascode 0.15 V. This gives the bottom device more than the 0.20 V of the plan, because a bottom device held near its knee lowers the output resistance (section 5.1). The cascode needs less than its share, because its saturation voltage is 0.087 V there.

Every leg is split into two identical units, each a bottom unit under a cascode unit. The units and two dummies at each end form one common-centroid row, in the order below, with the reference in the centre. The dummies have gate, drain and source tied to vss. No device carries m, so every unit gets its own mismatch draw.

```
dummy  1a 2a 3a 4a ra rb 4b 3b 2b 1b  dummy
```

## 2. Ports

The cell `wicorr_bank` has the ports below.

| Port         | Direction    | Range at the pin       | Function                            |
|--------------|--------------|------------------------|-------------------------------------|
| vss          | ground       | 0 V                    | Sources and bodies                  |
| iref         | input, sink  | 8.7 uA to 11.7 uA      | Reference current and bottom gates  |
| icas         | input, sink  | 2.2 uA to 2.9 uA       | Cascode gate bias                   |
| out1 to out4 | output, sink | 0.45 V to 1.5 V        | 10 uA sinks, 1:1 with iref          |

## 3. Sizing

The devices are sized as in the table below. All are sky130_fd_pr__nfet_01v8 with one finger.

| Group         | Instances | W (um) | L (um) | Gate area (um²) | Reason                                                    |
|---------------|-----------|--------|--------|-----------------|-----------------------------------------------------------|
| Bottom units  | 10        | 15     | 6      | 900             | gm/Id of 14.1 /V at 27 C, 180 um² per output for mismatch |
| Bottom dummies| 2         | 15     | 6      | 180             | Row ends                                                  |
| Cascode units | 10        | 24     | 1.2    | 288             | Saturation voltage 0.087 V at ss, 125 C, 11.7 uA          |
| Cascode dummies | 2       | 24     | 1.2    | 57.6            | Row ends                                                  |
| Bias diode    | 1         | 1      | 4      | 4               | Bottom Vds near 0.30 V at ss and 125 C                    |
| Total         | 25        |        |        | 1,430           | Against a budget of 2,000                                 |

The operating point of output 1 at 0.45 V is given in the table below (scratch deck vdsat, each corner's header, icas at a quarter of iref).

| Corner   | Temp (C) | iref (uA) | Bottom Vds (V) | Bottom Vdsat (V) | Bottom gm/Id (/V) | Cascode Vds (V) | Cascode Vdsat (V) |
|----------|----------|-----------|----------------|------------------|-------------------|-----------------|-------------------|
| tt       | 27       | 10        | 0.228          | 0.124            | 14.1              | 0.222           | 0.064             |
| ss_hot   | 125      | 11.7      | 0.301          | 0.173            | 11.0              | 0.149           | 0.087             |
| ff_hot   | 125      | 11.7      | 0.277          | 0.172            | 11.0              | 0.173           | 0.086             |
| ss_cold  | -40      | 8.7       | 0.195          | 0.093            | 17.3              | 0.255           | 0.049             |

## 4. Figures

Every figure below comes from the block bench `bank_compliance` with the corner's model header, temperature and iref put in, unless another deck is named. The core currents are ideal sources with 300 MΩ in parallel, and each output has its own voltage source.

### 4.1 Systematic error

At tt, 27 C and 10 uA, each output at 0.9 V carries 9.9997 uA against 9.9978 uA at the iref pin, which is an error of +0.019%. The largest error over the corners of section 4.2 is +0.029% (ff_hot, 125 C, 8.7 uA).

### 4.2 Output compliance

The table below gives the worst deviation of each output over 0.45 V to 1.5 V from its value at 0.9 V, with icas at a quarter of iref. The four outputs give the same figure at every corner. The ss_hot header gives the same figures as ss_cold, because the bank has no resistors.

| Process | Temp (C) | iref 8.7 uA (%) | iref 11.7 uA (%) |
|---------|----------|-----------------|------------------|
| tt      | -40      | 0.053           | 0.042            |
| tt      | 125      | 0.043           | 0.039            |
| ss      | -40      | 0.047           | 0.037            |
| ss      | 125      | 0.038           | 0.036            |
| ff      | -40      | 0.061           | 0.048            |
| ff      | 125      | 0.048           | 0.043            |

The worst case is 0.061% against a target of 0.5%. At tt and 27 C it is 0.039%. With icas 12% below a quarter of iref at 125 C and 11.7 uA the figure is 0.043% (ss_hot) and 0.055% (ff_hot), and with icas 12% above it is 0.034% and 0.037%.

The output voltage at which the current has fallen 0.5% below its value at 0.9 V is given below (scratch deck knee, a 2 mV sweep from 0.1 V). It sets the margin under the 0.45 V edge.

| Corner  | Temp (C) | iref (uA)          | 0.5% point (V) | 1% point (V) |
|---------|----------|--------------------|----------------|--------------|
| ss_hot  | 125      | 11.7               | 0.299          | 0.263        |
| ss_hot  | 125      | 11.7, icas +12%    | 0.306          | 0.267        |
| ff_hot  | 125      | 11.7               | 0.291          | 0.258        |
| tt      | 27       | 10                 | 0.233          | 0.205        |
| ss_cold | -40      | 8.7                | 0.197          | 0.172        |

### 4.3 Input node voltages

The core's PMOS sources need the iref and icas nodes at or below about 1.0 V. The node voltages are given below.

| Corner  | Temp (C) | iref (uA) | icas (uA) | iref node (V) | icas node (V) |
|---------|----------|-----------|-----------|---------------|---------------|
| ss_cold | -40      | 8.7       | 2.175     | 0.695         | 0.875         |
| ss_cold | -40      | 8.7       | 2.9       | 0.695         | 0.915         |
| ss_cold | -40      | 11.7      | 2.925     | 0.713         | 0.916         |
| ff_hot  | 125      | 11.7      | 2.925     | 0.610         | 0.843         |
| tt      | 27       | 10        | 2.5       | 0.654         | 0.855         |

### 4.4 Mismatch

Thirty samples were run with the tt_mc header and `.option seed=1` to `seed=30`, one run per seed, at 27 C and 10 uA with every output at 0.9 V (scratch deck bank_mc). The table below gives the sigma of each output against the mean of the four.

| Output | Sigma (%) | Largest of 30 (%) |
|--------|-----------|-------------------|
| out1   | 0.264     | 0.580             |
| out2   | 0.321     | 0.793             |
| out3   | 0.202     | 0.545             |
| out4   | 0.290     | 0.574             |

The target is 0.5% and the limit 1%. The kit's threshold mismatch of 3.36 mV·um over 180 um² at 14.1 /V predicts 0.31%, which agrees with the samples. The reference leg's own mismatch moves all four outputs together, and the mean of the four has a sigma of 0.47% against iref in the same run. That share adds to the untrimmed current spread and not to the output matching.

### 4.5 Reference loop

A step of iref from 10 uA to 11 uA with output 1 at 0.45 V settles without overshoot (below 0.005%) and reaches 10.99 uA within 0.19 us at tt 27 C, ff_hot 125 C and ss_cold -40 C (scratch deck step).

## 5. Design-failure notes

### 5.1 Bottom devices held in their knee

The first cut had a 1.5 um by 4 um bias diode and 20 um by 1 um cascode units (scratch deck comp_p). It put the bottom devices at 0.17 V of Vds at tt and 27 C, just above their 0.125 V saturation voltage, where their gds/Id was still 0.51 /V. The output resistance was only about 40 MΩ, and the compliance figure was 0.13% at tt and 27 C and 0.30% at ff_hot, 125 C, 11.7 uA with icas at 2.2 uA. The cascode had more headroom than it needed, so the bias diode was narrowed to 1 um. The bottom devices now sit at 0.23 V at 27 C and 0.30 V at ss and 125 C, and the same ff_hot case fell to 0.093% in comp_p.

### 5.2 Cascode length on a model bin edge

With L of exactly 1 um the cascodes used the kit's 0.5 um to 1 um bin, and ngspice warned of a negative Eta0 on every cascode at 125 C. The cascodes were moved to 24 um by 1.2 um, which keeps W/L and lies inside the 1 um to 2 um bin. The warning is gone, and the compliance figure at ff_hot, 125 C and 11.7 uA went from 0.048% to 0.043% (comp_p).

## 6. Open items

The bank has been simulated only with ideal core currents and 300 MΩ source resistance. It has not yet been run with the core's cascoded pfet_01v8 sources, nor with mismatch at 125 C. The row has not been drawn, so the wire-load estimates in the cell are guesses from a row about 200 um long.
