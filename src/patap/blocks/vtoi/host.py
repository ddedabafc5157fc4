"""What a DAC that ends in this V-to-I (r2r, string) takes from the V-to-I's sizing, in one place: the interface
numbers, R_vi over PVT, and the area of the OTA alone (r2r copies it as its reference buffer)."""
from patap.errors import PatapError
from patap.sizing import resistor

# The OTA against the whole V-to-I where its sizing states no parts: 0.6 at milestone 1 (a large pair for a small
# offset).
OTA_AREA_FRACTION_FALLBACK = 0.6


def numbers(vtoi: dict) -> dict:
    """The V-to-I's figures a host reads, under one set of names; a missing one is a one-line error."""
    try:
        p = vtoi["predicted"]
        return {
            "cell": vtoi["cell"], "ota_cell": vtoi["ota_cell"], "v_fs": float(vtoi["v_fs"]),
            "r_vi": float(vtoi["r_vi_ohm"]), "r_vi_unit_l_um": float(vtoi["resistor"]["l"]),
            "reference_current": float(vtoi["reference_current"]),
            "bias_unit_current": float(vtoi["bias"]["unit_current"]), "bias_device": dict(vtoi["bias"]["device"]),
            "supply_own": float(p["supply_current_own"]), "ota_current": float(p["ota_current"]),
            "ota_gm": float(p["ota_gm"]), "ota_gain": float(p["ota_gain"]),
            "offset_sigma_v": float(p["offset_sigma_v"]),
            "bias_copy_sigma_rel": float(p["bias_copy_sigma_rel"]),   # one host copy of vbp against iref
            "r_vi_sigma_rel": float(p["r_vi_sigma_rel"]), "area_um2": float(p["area_um2"]),
            "ota_area_um2": ota_area_um2(p), "input_cap_f": float(p["input_capacitance"]),
        }
    except KeyError as err:
        raise PatapError(f"the V-to-I's sizing lacks {err}: a host DAC reads its v_fs, R_vi, bias, OTA, input "
                         f"and area") from err


def ota_area_um2(predicted: dict) -> float:
    """The V-to-I's OTA alone (pair, load, tail) with the V-to-I's own wiring share, where it states its parts."""
    area = predicted.get("area", {})
    parts = area.get("devices_um2")
    if not parts or not area.get("devices_total_um2"):
        return OTA_AREA_FRACTION_FALLBACK * float(predicted["area_um2"])
    ota = sum(v for k, v in parts.items() if k.startswith("ota_"))
    return ota * (1.0 + area["wiring_um2"] / area["devices_total_um2"])


def r_vi_at(vi: dict, process: str, temp_c: float) -> float:
    """R_vi at a PVT point: its own units' drift (heads do not drift, so a unit of another length tracks the
    host's resistors only to first order)."""
    l_vi = vi["r_vi_unit_l_um"]
    return vi["r_vi"] * resistor.r_ohm(l_vi, temp_c, process) / resistor.r_ohm(l_vi)
