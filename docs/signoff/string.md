# string: full sign-off (string_dac_b5, 5 bits)

Written by `patap signoff string` on 2026-12-18 at commit a845f3db2b1ff491be441c83e89892d73c7e421c (full form: 9 PVT points, seed 11); key 63ee1f4729ba9cb0. Generated: do not edit (CI holds the short form against this file and fails when the digest, the key or a figure differs).

- verdict: **PASSED**
- DRC: KLayout (the kit's full deck) 0, Magic 0
- LVS: match, pin order ok
- layout checks: guard ring ok, nwell ring ok
- drawn area: 2991.3 um2
- tools: ngspice ngspice-45, magic 8.3.629, netgen Netgen 1.5.321, klayout KLayout 0.30.8

| row | kind | limit | worst | margin | status | where |
|---|---|---|---|---|---|---|
| resolution_bits | binding | >= 5 bit | 5 | +0.0 % | pass | design |
| monotonic | binding | == True | True | - | pass | tt/-40C/schematic |
| dnl_abs_max | binding | <= 0.5 LSB | 0.1947 | +61.1 % | pass | ss/-40/schematic MC 40 samples seed 11 |
| inl_abs_max | binding | <= 1 LSB | 0.2479 | +75.2 % | pass | ss/-40/schematic MC 40 samples seed 11 |
| full_scale_current | binding | >= 3.6e-05 and <= 4.4e-05 A | 3.739e-05 | +3.9 % | pass | tt/-40/schematic MC 40 samples seed 11, sample 1 |
| supply_current | binding | <= 6e-05 A | 4.968e-05 | +17.2 % | pass | ff/-40/schematic_tap MC 40 samples seed 11, sample 8 |
| area_um2 | binding | <= 3000 um2 | 2991 | +0.3 % | pass | drawn bbox |
| dnl_sigma_major_carry | derived | <= 0.125 LSB | 0.01887 | +84.9 % | pass | tt/-40/schematic_tap MC 40 samples seed 11 |
| full_scale_sigma_rel | derived | <= 0.025 | 0.0187 | +25.2 % | pass | tt/-40/schematic MC 40 samples seed 11 |
| output_compliance_v | derived | <= 0.6 V | 0.4521 | +24.6 % | pass | ff/125C/extracted |
| phase_margin_deg | derived | >= 60 deg | 64.21 | +7.0 % | pass | ff/-40C/schematic |
| offset_sigma_lsb | derived | <= 0.125 LSB | 0.09144 | +26.8 % | pass | ss/27/schematic_offset MC 40 samples seed 11 |
| envelope_fwhm_ns | stretch | <= 1.2 ns | None | - | not measured |  |
| gaussian_correlation | stretch | >= 0.9 | None | - | not measured |  |
| average_psd_dbm_per_mhz | stretch | <= -41.3 dBm/MHz | None | - | not measured |  |
| diff_vpp | stretch | >= 0.4 V | None | - | not measured |  |
