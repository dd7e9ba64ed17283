| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak of v(outp,outn)/i(photodiode), untrimmed, at each of the 16 trim codes | at least 96, at most 104 | 101.7 | dBOhm | ss_cold iamb=0 | 100.9 | 101.7 | met on the schematic |
| largest \|model f0 / transistor f0 - 1\| at codes 0, 8 and 15 | at most 3 |  | % |  |  |  | not measured |
| power-down released to ready high | at most 60 | 54.2 | us | ss_cold iamb=0 | 52.11 | 54.2 | met on the schematic |
| integrated noise of v(outp,outn) from 1 kHz to 1 MHz, from .noise | at most 150 | 116.6 | uVrms | ff_hot | 96.15 | 116.6 | met on the schematic (stretch) |
