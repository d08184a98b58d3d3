| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read-wordline rise to sense output | at most 4 | 0.85735 | ns | ss_cold | 0.34713 | 0.85735 | met on the extracted netlist |
| deep-sleep hold static noise margin, mean minus three sigma | at least 60 | 210 | mV | tt temp=85 vdd=1.08, 3sigma of 3 samples | 210 | 330 | met on the schematic |
| deep-sleep current per bit | at most 300 | 192.76 | pA | ff_hot | 192.76 | 192.76 | met on the extracted netlist |
| model read access time against the transistors', absolute error | at most 15 | 8.7883 | % | ss_cold | 0.2512 | 8.7883 | met on the schematic |
