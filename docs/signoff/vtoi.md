# vtoi: full sign-off (vtoi_b5, 5 bits)

Written by `patap signoff vtoi` on 2026-12-18 at commit a845f3db2b1ff491be441c83e89892d73c7e421c (full form: 9 PVT points, seed 11); key fa3e984bcab04b7e. Generated: do not edit (CI holds the short form against this file and fails when the digest, the key or a figure differs).

- verdict: **PASSED**
- DRC: KLayout (the kit's full deck) 0, Magic 0
- LVS: match, pin order ok
- layout checks: guard ring ok, nwell ring ok
- drawn area: 1643.4 um2
- tools: ngspice ngspice-45, magic 8.3.629, netgen Netgen 1.5.321, klayout KLayout 0.30.8

| row | kind | limit | worst | margin | status | where |
|---|---|---|---|---|---|---|
| output_compliance_v | derived | <= 0.6 V | 0.4187 | +30.2 % | pass | ss/125C/extracted |
| phase_margin_deg | derived | >= 60 deg | 67.58 | +12.6 % | pass | ff/-40C/schematic |
| offset_sigma_lsb | derived | <= 0.125 LSB | 0.09787 | +21.7 % | pass | tt/27/schematic MC 40 samples seed 11 |
| vtoi_inl_lsb | derived | <= 0.1 LSB | 0.07655 | +23.4 % | pass | ff/125C/schematic |
