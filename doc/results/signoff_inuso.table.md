| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ones in 128 clocks at V_in = 0.45 V, trim code 0, quiet supply | at least 46, at most 50 | 48 |  | tt | 48 | 48 | met on the schematic |
| Ones in 128 clocks at V_in = 0.45 V, trim code 0, 50 mV clock-synchronous square on VDD | at least 46, at most 50 | 48 |  | tt | 48 | 48 | met on the schematic |
| Supply current of the whole modulator, averaged over clocks | at most 500 | 195.62 | uA | tt | 195.62 | 195.62 | met on the schematic |
| Amplifier DC gain | at least 62 | 74.886 | dB | ss_cold | 74.886 | 80.337 | met on the schematic |
| Phase margin of the integrator loop with the phase-2 load | at least 55 | 66.36 | deg | ss_cold | 66.36 | 83.878 | met on the schematic |
| Amplifier PSRR from VDD, worst from DC to 1 kHz | at least 50 | 63.029 | dB | ss_cold | 63.029 | 95.456 | met on the schematic |
| Time for a 0.3 V integrator step to settle to 0.1 % | at most 80 | 32.65 | ns | ss_hot | 25.91 | 32.65 | met on the schematic |
| Residual input offset after calibration, worst of 40 mismatch samples | at most 1.2 | 0.49474 | mV | ss_cold sample 4 | 0.00063623 | 0.49474 | met on the schematic |
| Input offset before calibration, the same 40 mismatch samples (printed, not a limit) | no limit | 0.081318 | mV | tt sample 1 | -2.902 | 1.993 | measured on the schematic (stretch) |
| Model count against the transistor count, ones in 128 clocks at V_in = 0.45 V | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| SNDR in a 1 kHz band at -6 dBFS | at least 78 | 83.35 | dB | ff_hot | 83.35 | 86.307 | met on the schematic (stretch) |
| Clocks from reset to calibration done, worst case of the logic bench around the model | at most 25000 | 20498 |  | tt | 20498 | 20498 | met |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed calibration logic, slow and fast corners, 5 % derate | at least 0 | 12.081 | ns | tt | 12.081 | 12.081 | met |
| Worst hold slack of the routed calibration logic, slow and fast corners, 5 % derate | at least 0 | 0.157 | ns | tt | 0.157 | 0.157 | met |
| Violations in the routed calibration logic: detailed-route DRC and antenna | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred trim step of the transistor integrator, (V_eff at code +15 less V_eff at code 0)/15, worst of 40 mismatch samples; positive: a positive code raises the count | at least 0.25 | 0.47497 | mV | ss_cold sample 8 | 0.47497 | 0.61065 | met on the schematic |
| Calibration mode less normal mode, V_eff at V_in = V_REF/2 and code 0 on the transistor loop, each of 40 mismatch samples | at least -0.1, at most 0.1 | -0.088755 | mV | ss_cold sample 26 | -0.088755 | 0.079917 | met on the schematic |
