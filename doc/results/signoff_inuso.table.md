| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ones in 128 clocks at V_in = 0.45 V, trim code 0, quiet supply | at least 46, at most 50 | 48 |  | tt | 48 | 48 | met on the schematic |
| Ones in 128 clocks at V_in = 0.45 V, trim code 0, 50 mV clock-synchronous square on VDD | at least 46, at most 50 | 48 |  | tt | 48 | 48 | met on the schematic |
| Supply current of the whole modulator, averaged over clocks | at most 500 | 195.76 | uA | tt | 195.76 | 195.76 | met on the schematic |
| Amplifier DC gain | at least 62 | 77.462 | dB | ss_cold | 77.462 | 81.227 | met on the schematic |
| Phase margin of the integrator loop with the phase-2 load | at least 55 | 66.716 | deg | ss_cold | 66.716 | 87.947 | met on the schematic |
| Amplifier PSRR from VDD, worst from DC to 1 kHz | at least 50 | 68.512 | dB | ss_cold | 68.512 | 96.89 | met on the schematic |
| Time for a 0.3 V integrator step to settle to 0.1 % | at most 80 | 34.39 | ns | ss_hot | 27.75 | 34.39 | met on the schematic |
| Residual input offset after calibration, worst of 40 mismatch samples | at most 1.2 | 0.34115 | mV | ff_hot sample 18 | 0.001491 | 0.34115 | met on the schematic |
| Input offset before calibration, the same 40 mismatch samples (printed, not a limit) | no limit | 1.0558 | mV | tt sample 1 | -2.5023 | 2.7273 | measured on the schematic (stretch) |
| Model count against the transistor count, ones in 128 clocks at V_in = 0.45 V | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| SNDR in a 1 kHz band at -6 dBFS | at least 78 | 83.238 | dB | ff_hot | 83.238 | 86.565 | met on the schematic (stretch) |
| Clocks from reset to calibration done, worst case of the logic bench around the model | at most 25000 | 20503 |  | tt | 20503 | 20503 | met |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed calibration logic, slow and fast corners, 5 % derate | at least 0 | 15.845 | ns | tt | 15.845 | 15.845 | met |
| Worst hold slack of the routed calibration logic, slow and fast corners, 5 % derate | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| Violations in the routed calibration logic: detailed-route DRC and antenna | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred trim step of the transistor integrator, (V_eff at code +15 less V_eff at code 0)/15, worst of 40 mismatch samples; positive: a positive code raises the count | at least 0.25 | 0.47373 | mV | ss_cold sample 17 | 0.47373 | 0.6111 | met on the schematic |
| Calibration mode less normal mode, V_eff at V_in = V_REF/2 and code 0 on the transistor loop, each of 40 mismatch samples | at least -0.1, at most 0.1 | 0.070039 | mV | ff_hot sample 15 | 0.008023 | 0.070039 | met on the schematic |
| Normal-mode charge term on the transistor loop: V_eff at V_in = V_REF/2 and code 0 less the DC offset at code 0, each of 40 mismatch samples | at least -0.5, at most 0.5 | 0.26034 | mV | ff_hot sample 23 | -0.080862 | 0.26034 | met on the schematic |
| Model less transistors, normal mode: mean effective input at V_in = 0.45 V over an 8-clock settled window after the 128 counted clocks | at least -0.1, at most 0.1 | -0.0062405 | mV | ss_cold | -0.0062405 | 0.0054303 | met on the schematic |
| Model less transistors, calibration mode: mean effective input over an 8-clock settled window, 4 clocks with each half named | at least -0.1, at most 0.1 | -0.0068214 | mV | tt | -0.0068214 | 0.0017534 | met on the schematic |
| Source's share of the mean effective input through 10 kohm, less through 1 kohm, V_in = 1.05 V, 8-decision window (pin_source) | at least -0.1, at most 0.1 | -0.0375 | mV | ff_hot rsrc=10k vin=1.05 | -0.0375 | -0.0166 | met on the schematic |
