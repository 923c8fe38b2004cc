| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency that any band reaches | at most 3.9 | 3.8511 | GHz | ff | 3.458 | 3.8511 | met on the schematic |
| static phase error over 3 fixed-seed mismatch samples | at least -30, at most 30 | -19.958 | ps | tt sample 2 | -19.958 | 12.852 | met on the schematic |
| bandwidth | at least 1.4, at most 2.6 | 1.595 | MHz | ss | 1.595 | 2.244 | met on the schematic |
| ref_spur | at most -40 | -91.21 | dBc | tt | -94.34 | -91.21 | met on the schematic |
| ref_spur_stretch | at most -45 | -91.21 | dBc | tt | -94.34 | -91.21 | met on the schematic (stretch) |
| integrated 10 kHz to 40 MHz | at most 1.5 |  | ps rms |  |  |  | not measured |
| largest phase error over the last 5 cycles | at most 20 | 7.56 | ps | tt | 7.56 | 7.56 | met on the schematic |
| largest phase error over the last 5 cycles | at most 20 | 16.84 | ps | ff | 0.85 | 16.84 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| input over fb frequency of the divider chain | at least 31.997, at most 32.003 | 32 |  | ss | 32 | 32 | met on the schematic |
| duty cycle at each crossing | at least 45, at most 55 | 53.55 | % | ss temp=-40 vdd=1.71 | 48.07 | 53.55 | met on the schematic |
