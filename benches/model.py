"""model bench: the model fitted from block simulations, trimmed, against one transistor conversion."""

import dataclasses
import json
import math
import resource
import sys

from kilnread import fit, spice, trim
from kilnread.channel import TransistorChannel, report
from kilnread.model import COUNTS, GAINS, OFFSET_BITS, RAMP_BITS
from kilnread.spice import SimulationError

SEL_43DB = GAINS - 1
MID_CODE = 128
LSB = trim.FULL_SCALE / COUNTS


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def agreement(model, convert, code=MID_CODE, sel=SEL_43DB):
    """Trims the model, takes the detector voltage in the middle of code on it, and compares the model's
    code with convert(rtrim, otrim, vdet), the code of a transistor conversion at the same settings."""
    result = trim.trim(model)
    rtrim, otrim = result.rtrim, result.otrim
    vdet = (model.threshold(code, sel, rtrim, otrim) + model.threshold(code + 1, sel, rtrim, otrim)) / 2
    model_code = model.code(vdet, sel, rtrim, otrim)
    transistor_code = convert(rtrim, otrim, vdet)
    return {"trim": result, "vdet": vdet, "model_code": model_code, "transistor_code": transistor_code,
            "code_error": abs(model_code - transistor_code)}


def inl(model, rtrim, otrim):
    return max(model.inl_lsb(sel, rtrim, otrim) for sel in range(GAINS))


def bow_ratio(model, rtrim):
    """Rise over the last 16 counts against the middle 16, as the ramp bench gives it."""
    def rise(first, last):
        return model.ramp(last, rtrim) - model.ramp(first, rtrim)
    return rise(COUNTS - 16, COUNTS) / rise(120, 136)


def figures(model, rtrim):
    rows = {"preamp_gain": model.preamp_gain}
    rows |= {f"gain_db_sel{sel}": 20 * math.log10(model.gain(sel)) for sel in range(GAINS)}
    top = (1 << OFFSET_BITS) - 1
    rows["dac_step_lsb"] = (model.dark_level(rtrim, top) - model.dark_level(rtrim, 0)) / top / LSB
    rows["dark_level_lsb"] = model.dark_level(rtrim, 1 << (OFFSET_BITS - 1)) / LSB
    rows |= {f"ramp_fs_rtrim{code}_v": model.ramp_full_scale(code) for code in range(1 << RAMP_BITS)}
    rows["ramp_bow"] = bow_ratio(model, rtrim)
    rows["ramp_pedestal_mv"] = model.ramp_pedestal * 1e3
    rows["cmp_offset_mv"] = model.comparator_offset_v * 1e3
    rows["cmp_effective_offset_mv"] = model.comparator_offset(rtrim) * 1e3
    rows["cmp_lag_ns"] = model.comparator_delay * 1e9
    rows["cmp_noise_uv"] = model.comparator_noise_v * 1e6
    rows["cmp_offset_slope_mv_per_v"] = model.comparator_offset_slope * 1e3
    rows["cmp_lag_slope_ns_per_v"] = model.comparator_delay_slope * 1e9
    return rows


def main():
    header, netlist, folder = spice.environment()
    start = child_seconds()
    model, comparator = fit.fit(folder / "fit", header, netlist)
    fit_cpu = child_seconds() - start
    report(f"block fits: {fit_cpu:.0f} s CPU")
    # The fitted parameters, for the datasheet's transfer plot
    (folder / "model.json").write_text(json.dumps(dataclasses.asdict(model), indent=1) + "\n")

    channel = TransistorChannel(folder, header, netlist, sel=SEL_43DB)
    conversions = []

    def convert(rtrim, otrim, vdet):
        conversions.append(channel.convert(otrim, rtrim, vdet, "lit", crossing=True))
        return conversions[-1].code

    start = child_seconds()
    result = agreement(model, convert)
    conversion_cpu = child_seconds() - start
    rtrim, otrim = result["trim"].rtrim, result["trim"].otrim

    report("every figure comes from the fitted model except transistor_code and transistor_position (the "
           "transistor conversion), cmp_mid_offset_mv and cmp_mid_lag_ns (comparator decks at mid-scale) "
           "and the CPU times")
    print(f"code_error = {result['code_error']}")
    print(f"inl_lsb = {inl(model, rtrim, otrim):.4f}")
    print(f"model_code = {result['model_code']}")
    print(f"transistor_code = {result['transistor_code']}")
    print(f"model_position = {model.position(result['vdet'], SEL_43DB, rtrim, otrim):.3f}")
    print(f"transistor_position = {conversions[-1].position:.3f}")
    print(f"lit_uv = {result['vdet'] * 1e6:.3f}")
    print(f"rtrim_code = {rtrim}")
    print(f"otrim_code = {otrim}")
    for name, value in figures(model, rtrim).items():
        print(f"{name} = {value:.6g}")
    print(f"cmp_mid_offset_mv = {fit.number(comparator, 'mid_static_offset') * 1e3:.6g}")
    mid_delay = fit.comparator_delay(fit.number(comparator, "mid_effective_offset"),
                                     fit.number(comparator, "mid_static_offset"))
    print(f"cmp_mid_lag_ns = {mid_delay * 1e9:.6g}")
    print(f"conversion_cpu_s = {conversion_cpu:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, fit.FitError, trim.TrimRangeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
