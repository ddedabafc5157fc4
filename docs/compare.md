# The three rivals side by side

Written by `patap compare` from each rival's committed full sign-off (docs/signoff/<rival>.json); every figure below
is one of those files' figures (the sign-off's command and commit head each column). Generated: do not edit.

## The choice

**Winner: cs.** cs: the least drawn area, 1724.0 um2, of the rivals that meet every binding and derived row signed off clean (against string 2991.3 um2); out of it: r2r (binding row area_um2 FAIL: 4881 against <= 3000 um2 (drawn bbox)).

- cs: meets every binding and derived row, signed off clean
- r2r: stopped by binding row area_um2 FAIL: 4881 against <= 3000 um2 (drawn bbox)
- string: meets every binding and derived row, signed off clean

## Figures

Worst values over the 9 PVT points (tt 1.8 V, ss 1.62 V, ff 1.98 V at -40, 27 and 125 C) and mismatch: the schematic's
Monte Carlo is 40 samples a point on both loads (VDD/2 and the tap's input); the R-C netlists' is each corner's own
short Monte Carlo on the VDD/2 load beside the nominal sweeps on both loads.

| | cs | r2r | string |
|---|---|---|---|
| signed off | `patap signoff cs --bits 5 --ifs 4e-05` at e9b6a80, 2026-12-18: passed | `patap signoff r2r` at e9b6a80, 2026-12-18: passed | `patap signoff string` at e9b6a80, 2026-12-18: passed |
| drawn area (um2) | **1724.0** | **4881.0** | **2991.3** |
| - devices (um2) | 411.7 | 1114.8 | 860.4 |
| - resistors (um2) | 0.0 | 317.9 | 147.4 |
| - wiring (um2) | 1206.8 | 3280.5 | 1860.8 |
| - ring (um2) | 105.6 | 167.7 | 122.6 |
| supply current at full scale, worst (uA) | 43.71 | 58.94 | 49.68 |
| full scale, least (uA) | 38.80 | 37.67 | 37.39 |
| full scale, greatest (uA) | 42.42 | 41.64 | 41.60 |
| worst INL, schematic (LSB) | 0.131 | 0.190 | 0.248 |
| worst INL, R-C netlists (LSB) | 0.107 | 0.144 | 0.167 |
| worst DNL, schematic (LSB) | 0.230 | 0.249 | 0.195 |
| worst DNL, R-C netlists (LSB) | 0.149 | 0.161 | 0.103 |
| major-carry DNL sigma, worst (LSB) | 0.088 | 0.102 | 0.019 |
| the same, predicted without Monte Carlo, worst (LSB) | 0.084 | 0.091 | 0.018 |
| prediction / 40-sample Monte Carlo: worst, and pooled over the 9 points at 7->8, 15->16 | 1.191 (tt/125 15->16); 0.982, 1.058 | 1.164 (ff/125 15->16); 0.940, 1.010 | 1.276 (tt/-40 7->8); 1.080, 0.968 |
| output compliance, worst (V) | 0.4587 | 0.4517 | 0.4521 |
| devices (schematic, own cells expanded) | 136 (sky130_fd_pr__nfet_01v8: 136) | 367 (sky130_fd_pr__nfet_01v8: 85, sky130_fd_pr__pfet_01v8: 260, sky130_fd_pr__res_high_po_0p35: 22) | 363 (sky130_fd_pr__nfet_01v8: 131, sky130_fd_pr__pfet_01v8: 194, sky130_fd_pr__res_high_po_0p35: 38) |
| DRC errors, KLayout / Magic | 0 / 0 | 0 / 0 | 0 / 0 |
| LVS | unique match | unique match | unique match |

## Pictures

![the drawn area of each rival, split into its parts](compare-area.png)

Each part as the sign-off measured it on the drawn layout: devices (diffusion inside the ring), resistors (resistor
poly), wiring (the rest inside the ring: routing, straps, spacing), ring (the guard ring and all outside it).

- cs, 1724.0 um2 (from its datasheet, `patap datasheet cs`):

  ![the layout of cs](datasheet/cs-layout.png)

- r2r, 4881.0 um2 (from its datasheet, `patap datasheet r2r`):

  ![the layout of r2r](datasheet/r2r-layout.png)

- string, 2991.3 um2 (from its datasheet, `patap datasheet string`):

  ![the layout of string](datasheet/string-layout.png)

## Where each worst value is

- **cs**: supply ff/-40/schematic_tap MC 40 samples seed 11, sample 6; full scale least at ss/-40 schematic vdd2 Monte Carlo sample 21 of 40, greatest at ff/-40 schematic tap Monte Carlo sample 6 of 40; INL schematic ff/-40 schematic tap, 40 samples (9 points, 360 samples), R-C ff/-40 extracted_ff vdd2, 8 samples (9 points, 72 samples); DNL schematic ss/-40 schematic vdd2, 40 samples, R-C ff/-40 extracted_ff vdd2, 8 samples.
- **r2r**: supply ff/-40/schematic_tap MC 40 samples seed 11, sample 29; full scale least at ss/-40 extracted_ss vdd2 Monte Carlo sample 5 of 8, greatest at ff/-40 schematic tap Monte Carlo sample 29 of 40; INL schematic ss/-40 schematic vdd2, 40 samples (9 points, 360 samples), R-C tt/125 extracted_tt vdd2, 8 samples (9 points, 72 samples); DNL schematic tt/-40 schematic tap, 40 samples, R-C tt/125 extracted_tt vdd2, 8 samples.
- **string**: supply ff/-40/schematic_tap MC 40 samples seed 11, sample 8; full scale least at tt/-40 schematic vdd2 Monte Carlo sample 1 of 40, greatest at ff/-40 schematic tap Monte Carlo sample 8 of 40; INL schematic ss/-40 schematic vdd2, 40 samples (9 points, 360 samples), R-C tt/125 extracted_tt vdd2, 8 samples (9 points, 72 samples); DNL schematic ss/-40 schematic vdd2, 40 samples, R-C ff/125 extracted_ff vdd2, 8 samples.

## Every row's margin

Margin: how far the worst value stands inside its limit, as a fraction of the limit (negative: outside).

| row | kind | limit | cs | r2r | string |
|---|---|---|---|---|---|
| resolution_bits | binding | >= 5 bit | 5 (+0.0 %, pass) | 5 (+0.0 %, pass) | 5 (+0.0 %, pass) |
| monotonic | binding | == True | True (-, pass) | True (-, pass) | True (-, pass) |
| dnl_abs_max | binding | <= 0.5 LSB | 0.2303 (+53.9 %, pass) | 0.2492 (+50.2 %, pass) | 0.1947 (+61.1 %, pass) |
| inl_abs_max | binding | <= 1 LSB | 0.1311 (+86.9 %, pass) | 0.1898 (+81.0 %, pass) | 0.2479 (+75.2 %, pass) |
| full_scale_current | binding | >= 3.6e-05 and <= 4.4e-05 A | 4.242e-05 (+3.6 %, pass) | 3.767e-05 (+4.6 %, pass) | 3.739e-05 (+3.9 %, pass) |
| supply_current | binding | <= 6e-05 A | 4.371e-05 (+27.2 %, pass) | 5.894e-05 (+1.8 %, pass) | 4.968e-05 (+17.2 %, pass) |
| area_um2 | binding | <= 3000 um2 | 1724 (+42.5 %, pass) | 4881 (-62.7 %, FAIL) | 2991 (+0.3 %, pass) |
| dnl_sigma_major_carry | derived | <= 0.125 LSB | 0.08827 (+29.4 %, pass) | 0.1018 (+18.5 %, pass) | 0.01887 (+84.9 %, pass) |
| full_scale_sigma_rel | derived | <= 0.025 | 0.0156 (+37.6 %, pass) | 0.01934 (+22.6 %, pass) | 0.0187 (+25.2 %, pass) |
| output_compliance_v | derived | <= 0.6 V | 0.4587 (+23.6 %, pass) | 0.4517 (+24.7 %, pass) | 0.4521 (+24.6 %, pass) |
| phase_margin_deg | derived | >= 60 deg | does not apply | 61.05 (+1.8 %, pass) | 64.21 (+7.0 %, pass) |
| offset_sigma_lsb | derived | <= 0.125 LSB | does not apply | 0.08747 (+30.0 %, pass) | 0.09144 (+26.8 %, pass) |
| vtoi_inl_lsb | derived | <= 0.1 LSB | does not apply | does not apply | does not apply |
| envelope_fwhm_ns | stretch | <= 1.2 ns | None (-, not measured) | None (-, not measured) | None (-, not measured) |
| gaussian_correlation | stretch | >= 0.9 | None (-, not measured) | None (-, not measured) | None (-, not measured) |
| average_psd_dbm_per_mhz | stretch | <= -41.3 dBm/MHz | None (-, not measured) | None (-, not measured) | None (-, not measured) |
| diff_vpp | stretch | >= 0.4 V | None (-, not measured) | None (-, not measured) | None (-, not measured) |
