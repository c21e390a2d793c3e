| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hysteresis, each preset | at least 20, at most 50 | 45.017 | mV | ff_hot_low_vdd_high_rc | 28.572 | 45.017 | met on the schematic |
