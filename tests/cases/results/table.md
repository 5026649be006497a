| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 1 kHz after trim, whole chain as transistors, core extracted once drawn | at least 38, at most 42 | 39.349 | dB | slow_cold | 39.349 | 39.976 | met on the schematic |
| first-stage band-pass centre after trim, within 8% of 210 kHz | at least 193.2, at most 226.8 | 199.88 | kHz | fast_hot | 199.88 | 211.5 | met on the schematic |
| input noise with the 10 kohm source, mean over 100 Hz to 5 kHz; estimate from .noise with first-order folding | at most 40 | 47.39 | nV/rtHz | fast_hot | 34.72 | 47.39 | missed on the schematic |
| residual input-referred offset, untrimmed, 10 kohm source: mean plus and minus 3 sigma | at least -100, at most 100 | 0.10648 | uV | tt, 3sigma of 30 samples | -0.10605 | 0.10648 | met on the schematic |
| input-referred output shift between 2.7 V and 3.6 V supply, nominal devices | at most 40 | 0.05075 | uV | fast_hot | 0.0004131 | 0.05075 | met on the schematic |
| phase margin of the first-stage OTA's loop in its band-pass (Sallen-Key or multiple-feedback), least over trim codes 0, 7 and 15, bridge attached | at least 50 | 64.16 | deg | tt | 64.16 | 68.58 | met on the schematic |
| phase margin of the second-stage non-inverting amplifier's loop | at least 50 | 71.88 | deg | fast_hot | 71.88 | 75.64 | met on the schematic |
| phase margin of the unity-gain inverting copy's loop | at least 50 | 72.58 | deg | fast_hot | 72.58 | 85.48 | met on the schematic |
| mean supply current over whole chop periods, reference current included | at most 70 | 65.894 | uA | tt | 65.894 | 65.894 | met on the schematic |
| offset drift over -40 to 125 C, from the model | at most 0.5 |  | uV/C |  |  |  | not measured (stretch) |
| trimmed whole chain amplifies a 1 mV DC differential input by 40 dB | at least 38, at most 42 | 40.021 | dB | tt | 40.021 | 40.021 | met on the schematic |
| main function at every corner: gain at 5 kHz at most 3 dB below the gain at 1 kHz | at most 3 | 1.299 | dB | slow_cold | 0.693 | 1.299 | met on the schematic |
| model against transistors on 1 kHz gain, absolute difference, same corner | at most 0.5 |  | dB |  |  |  | not measured |
