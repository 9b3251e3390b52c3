| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors after 400 ns | at most 0 | 0 |  | tt polarity=1 swing=0.04 | 0 | 0 | met on the schematic |
| acquisition from release of power-down and reset | at most 400 | 1450 | ns | ss polarity=-1 swing=0.04 | 204.45 | 1450 | missed on the schematic |
| model threshold error against the transistors | at most 2 |  | mV |  |  |  | not measured |
| worst split-tail imbalance | at most 1.5 | 1.308 | % | ss | 0.87 | 1.308 | met on the schematic |
| input-referred noise, stretch goal | at most 0.3 | 0.335 | mV rms | ff | 0.26 | 0.335 | missed on the schematic (stretch) |
| end-of-attack overshoot, 40 mV swing | at most 2 | 6.74 | mV | ff polarity=-1 swing=0.04 | 1.22 | 6.74 | missed on the schematic |
| mean threshold shift, a row whose runs gave no value | at most 2 |  | mV |  |  |  | not measured |
