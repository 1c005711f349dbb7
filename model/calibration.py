"""Calibration block measurements"""

import re

SIDES = ("p", "n")
ISINK_CODES = 3
COARSE_BITS = 6
FINE_BITS = 5
COARSE_TAPS = 2 ** COARSE_BITS
FINE_TAPS = 2 ** FINE_BITS
SOURCE_OHMS = 50
LADDER_OHMS = 1000
CLOCK_EDGE = 1e-9
CLOCK_RAMP = 83.3e-12
CLOCK_HIGH = 16e-9
CLOCK_PERIOD = 32e-9
READ_DELAY = 24e-9
LADDER_CHANGE = 3e-9
SEARCH_MV = 5.0
SEARCH_STEPS = 9
DECISION_MV = 0.5
LATCH_DROP = 0.3
NOISE_START = 1e5
# The ladder's switched-off segments leave nodes that only off switches define, so every node gets
# 1 Tohm to ground, or the solver finds no pivot for them.
LADDER_OPTIONS = ".option rshunt=1e12"
# With a 200 ps ceiling the time step collapsed at a clock edge at fast and cold.
TIME_STEP = 50e-12
PAIR = "w=8u l=0.3u ng=4"

FIGURE = re.compile(r"^(cal_\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class CalibrationError(Exception):
    pass


def code_sources(prefix, bits):
    """Code pins of one field, each a source through 50 ohm, all low."""
    lines = []
    for bit in range(bits):
        lines += [f"v{prefix}{bit} {prefix}{bit}_source 0 0", f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} {SOURCE_OHMS}"]
    return lines


def netlist(nets):
    """Pad sense, test sinks and comparator on forced pads, a source in place of the ladder tap, and a
    copy of the comparator's input pair for .noise. nets maps vcc, vdd, vss, vbh, vcg and vcas to the deck's
    nets. The ladder's thousand resistors slow every transient of the comparator, so the ladder is
    measured in a deck of its own."""
    vcc, vdd, vss = nets["vcc"], nets["vdd"], nets["vss"]
    lines = ["* calibration blocks",
             "vcal_padp cal_padp 0 {vcc-0.1}", "vcal_padn cal_padn 0 {vcc-0.1}"]
    for pin in ("cal_side", "cal_isink0", "cal_isink1"):
        lines += [f"v{pin} {pin}_source 0 0", f"r{pin} {pin}_source {pin} {SOURCE_OHMS}"]
    lines += [f"vcal_enable cal_enable_source 0 {{vdd}}", f"rcal_enable cal_enable_source cal_enable {SOURCE_OHMS}",
              "vcal_clk cal_clk_source 0 pwl(0 0 1 0)", f"rcal_clk cal_clk_source cal_clk {SOURCE_OHMS}",
              "vcal_ladder cal_ladder_source 0 pwl(0 1 1 1)",
              f"rcal_ladder cal_ladder_source cal_ladder {LADDER_OHMS} $ ladder tap, est.",
              f"xcal_sense cal_padp cal_padn cal_side cal_ladder cal_sense cal_reference {vdd} {vss} cal_sense",
              f"xcal_sink cal_padp cal_padn cal_isink0 cal_isink1 cal_enable {nets['vbh']} {nets['vcg']} {nets['vcas']} {vcc} {vdd} {vss} "
              "cal_sink",
              f"xcal_cmp cal_sense cal_reference cal_clk cal_cmp_out {vdd} {vss} strongarm",
              "ccal_cmp_out cal_cmp_out 0 20f $ synchroniser input and wire, est.", ""]

    return lines + noise_pair(vdd)


def noise_pair(vdd):
    """Copy of the comparator's input pair for .noise. Drain currents pass zero-volt sources into
    noiseless resistors."""
    return ["vcal_noise_in cal_noise_gate 0 dc 1 ac 1", "vcal_noise_cm cal_noise_cm 0 1", "vcal_noise_tail cal_noise_tail 0 0.4",
            f"xcal_noise_p cal_noise_dp cal_noise_gate cal_noise_tail 0 sg13_lv_nmos {PAIR}",
            f"xcal_noise_n cal_noise_dn cal_noise_cm cal_noise_tail 0 sg13_lv_nmos {PAIR}",
            f"vcal_noise_dp {vdd} cal_noise_dp 0", f"vcal_noise_dn {vdd} cal_noise_dn 0",
            "fcal_noise_p cal_noise_out_p 0 vcal_noise_dp 1", "fcal_noise_n cal_noise_out_n 0 vcal_noise_dn 1",
            "rcal_noise_p cal_noise_out_p 0 1 noisy=0", "rcal_noise_n cal_noise_out_n 0 1 noisy=0", ""]


def ladder_netlist(nets):
    """The reference and ladder alone, every code pin low through 50 ohm."""
    vcc, vdd, vss = nets["vcc"], nets["vdd"], nets["vss"]
    lines = ["* calibration reference and ladder", f"xcal_vref cal_vref {vcc} {vss} cal_vref"]
    lines += code_sources("cal_coarse", COARSE_BITS) + code_sources("cal_fine", FINE_BITS)
    codes = [f"cal_coarse{bit}" for bit in range(COARSE_BITS)] + [f"cal_fine{bit}" for bit in range(FINE_BITS)]
    return lines + [f"xcal_ladder cal_vref {' '.join(codes)} cal_tap {vdd} {vss} cal_ladder", ""]


def ladder_control(vdd_value):
    """Control lines that print the ladder's bottom and top taps."""
    lines = ["op", "let cal_ladder_bottom_v = v(cal_tap)", "print cal_ladder_bottom_v"]
    lines += [f"alter vcal_coarse{bit} dc = {vdd_value}" for bit in range(COARSE_BITS)]
    lines += [f"alter vcal_fine{bit} dc = {vdd_value}" for bit in range(FINE_BITS)]
    return lines + ["op", "let cal_ladder_top_v = v(cal_tap)", "print cal_ladder_top_v"]


def sink_vector(side, unit):
    return f"@q.xcal_sink.xq{side}{unit}.qnpn13g2[ic]"


def control(vdd_value, irefs_ua, iref_source="iiref"):
    """Control lines that measure the blocks and print every figure as cal_NAME = value."""
    lines = ["setplot const"]
    names = ["cal_ratio_p", "cal_ratio_n", "cal_offset_mv",
             "cal_integration_ns", "cal_noise_mv_rms", "cal_sense_now", "cal_low", "cal_high", "cal_mid", "cal_step",
             "cal_tail_bias", "cal_flip_up"]
    names += [f"cal_sink_{side}{code}_iref{iref:g}" for side in SIDES for code in (1, 2) for iref in irefs_ua]
    lines += [f"let {name} = 0" for name in names]
    saves = " ".join(sink_vector(side, unit) for side in SIDES for unit in range(3))
    lines += [f"save all {saves}"]

    # divider ratio of each side
    lines += ["op", "let const.cal_ratio_p = v(cal_sense) / v(cal_padp)", "destroy", "setplot const",
              f"alter vcal_side dc = {vdd_value}", "op", "let const.cal_ratio_n = v(cal_sense) / v(cal_padn)",
              "destroy", "setplot const", "alter vcal_side dc = 0"]

    # sink currents at each iref
    for iref in irefs_ua:
        lines.append(f"alter {iref_source} dc = {iref:g}u")
        for code in (1, 2):
            lines += [f"alter vcal_isink0 dc = {vdd_value if code == 1 else 0}",
                      f"alter vcal_isink1 dc = {vdd_value if code == 2 else 0}", "op"]
            for side in SIDES:
                total = " + ".join(sink_vector(side, unit) for unit in range(3))
                lines.append(f"let const.cal_sink_{side}{code}_iref{iref:g} = ({total}) * 1e3")
            lines += ["destroy", "setplot const"]
    lines += [f"alter {iref_source} dc = {irefs_ua[0]:g}u", "alter vcal_isink0 dc = 0", "alter vcal_isink1 dc = 0"]

    # Comparator flip by bisection, two decisions a run at the logic's clock: the first is forced low by
    # the ladder 5 mV above, the second is read 24 ns after its edge. After the other history the flip
    # moved by 0.04 to 0.12 mV in the calfront bench, which the offset leaves out.
    second = CLOCK_EDGE + CLOCK_PERIOD
    clock = [0, 0, CLOCK_EDGE, 0, CLOCK_EDGE + CLOCK_RAMP, vdd_value, CLOCK_EDGE + CLOCK_HIGH, vdd_value,
             CLOCK_EDGE + CLOCK_HIGH + CLOCK_RAMP, 0, second, 0, second + CLOCK_RAMP, vdd_value, 1, vdd_value]
    change, changed = CLOCK_EDGE + LADDER_CHANGE, CLOCK_EDGE + LADDER_CHANGE + 1e-9
    read, stop, clock_mid = second + READ_DELAY, second + READ_DELAY + 1e-9, second + CLOCK_RAMP / 2
    lines += ["alter @vcal_clk[pwl] = [ " + " ".join(f"{value:.6g}" for value in clock) + " ]",
              "op", "let const.cal_sense_now = v(cal_sense)", "destroy", "setplot const"]
    lines += [f"let first = cal_sense_now + {SEARCH_MV}m",
              f"let cal_low = cal_sense_now - {SEARCH_MV}m", f"let cal_high = cal_sense_now + {SEARCH_MV}m",
              "let cal_step = 0", f"while cal_step < {SEARCH_STEPS}", "  setplot const",
              "  let cal_mid = (cal_low + cal_high) / 2",
              f"  alter @vcal_ladder[pwl] = [ 0 $&first {change:.6g} $&first {changed:.6g} $&cal_mid 1 $&cal_mid ]",
              f"  tran {TIME_STEP:g} {stop:.6g}", f"  meas tran decision find v(cal_cmp_out) at={read:.6g}",
              f"  if decision > {vdd_value / 2:g}", "    let const.cal_low = const.cal_mid", "  else",
              "    let const.cal_high = const.cal_mid", "  end", "  destroy", "  setplot const",
              "  let cal_step = cal_step + 1", "end", "let cal_flip_up = (cal_low + cal_high) / 2"]
    lines += ["let cal_offset_mv = (cal_flip_up - cal_sense_now) * 1e3"]

    # integration time and the tail's bias half way through it, 0.5 mV past the flip
    lines += [f"let first = cal_sense_now + {SEARCH_MV}m",
              f"let second_level = cal_flip_up - {DECISION_MV}m",
              f"alter @vcal_ladder[pwl] = [ 0 $&first {change:.6g} $&first {changed:.6g} $&second_level 1 $&second_level ]",
              f"tran {TIME_STEP:g} {stop:.6g}", "let output_common = (v(xcal_cmp.outa) + v(xcal_cmp.outb)) / 2",
              f"meas tran integration_end when output_common={vdd_value - LATCH_DROP:g} fall=1 from={second:.6g}",
              f"let const.cal_integration_ns = (integration_end - {clock_mid:.6g}) * 1e9",
              f"let tail_time = {clock_mid:.6g} + (integration_end - {clock_mid:.6g}) / 2",
              "meas tran tail_mid find v(xcal_cmp.tail) at=$&tail_time", "let const.cal_tail_bias = tail_mid",
              "destroy", "setplot const"]

    # input-referred noise of the pair over the band its integration time sets
    lines += ["let noise_top = 1 / (2 * cal_integration_ns * 1n)",
              "alter vcal_noise_in dc = $&cal_sense_now", "alter vcal_noise_cm dc = $&cal_sense_now",
              "alter vcal_noise_tail dc = $&cal_tail_bias",
              f"noise v(cal_noise_out_p, cal_noise_out_n) vcal_noise_in dec 20 {NOISE_START:g} $&noise_top",
              "let const.cal_noise_mv_rms = inoise_total * 1e3", "setplot const"]
    printed = [name for name in names if name not in ("cal_low", "cal_high", "cal_mid", "cal_step", "cal_tail_bias",
                                                      "cal_sense_now")]
    lines += [f"print {name}" for name in printed]
    return lines


def read_figures(text):
    """Figures the control lines printed, by name without the cal_ prefix."""
    figures = {}
    for name, value in FIGURE.findall(text):
        figures[name[4:]] = float(value)
    return figures


def blocks(figures, iref_ua):
    """Calibration figures of a case at one iref, from the printed figures."""
    try:
        sinks = {side: [0.0] + [figures[f"sink_{side}{code}_iref{iref_ua:g}"] for code in (1, 2)] for side in SIDES}
        bottom, top = figures["ladder_bottom_v"], figures["ladder_top_v"]
        ratio = {side: figures[f"ratio_{side}"] for side in SIDES}
        comparator = {"offset_mv": figures["offset_mv"], "noise_mv_rms": figures["noise_mv_rms"]}
        integration = figures["integration_ns"]
    except KeyError as error:
        raise CalibrationError(f"calibration figure {error} was not printed") from error
    step_mv = (top - bottom) / (COARSE_TAPS * FINE_TAPS - 1) * 1e3
    if not 0 < step_mv < 10 or not 0.3 < ratio["p"] < 0.6 or not 0.3 < ratio["n"] < 0.6:
        raise CalibrationError(f"calibration figures out of range: ladder step {step_mv:.4f} mV, ratios {ratio}")
    if not 0 < integration < 16 or comparator["noise_mv_rms"] <= 0:
        raise CalibrationError(f"comparator figures out of range: {integration} ns, {comparator}")
    if any(not 0.5 * code < sinks[side][code] < 1.5 * code for side in SIDES for code in (1, 2)):
        raise CalibrationError(f"sink currents out of range: {sinks}")
    return {"divider_ratio": ratio, "sink_ma": sinks,
            "ladder": {"bottom_v": bottom, "fine_step_mv": step_mv, "coarse_taps": COARSE_TAPS, "fine_taps": FINE_TAPS},
            "comparator": comparator}
