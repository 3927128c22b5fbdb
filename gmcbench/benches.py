"""Command benches of the macro, one function each."""

import os
from pathlib import Path

import numpy as np

from . import measure
from .drops import rail_drops
from .macro import (REFERENCE, RELEASE, STEP_HARMONICS, WINDOW, SettingError, bottom_search, edge_to_master,
                    find_setting, lossless_vdd, master_difference, settle, staircase)
from .model import PARAMETER_FIGURES, characterise, compare, simulate
from .records import RECORD_BENCHES, RIPPLE_LIMIT_DB
from .spice import ROOT, Corner, break_at_gate, emit, log, open_top, table

TOP_VTUNE = 1.8
# The rails wait for vref's ready signal, so at ss, -40 C the master's amplitude settles near 2.8 us.
SETTLE = 4e-6
# The Q loop settles slowest at ss, -40 C near 25 MHz, where 3 us left one mismatch sample's vddm moving.
SETTLE_MISMATCH = 5e-6
SETTLE_SHORT = 2e-6
STEP = 1.0e-6
STAIRCASE_40 = [1.1, 1.25, 1.4, 1.55, 1.7]
STAIRCASE_25 = [0.95, 1.1, 1.25, 1.4, 1.55]
# the mismatch samples run at ss, -40 C only, where 25 MHz lies near vtune 1.46 V
STAIRCASE_MISMATCH = [1.3, 1.4, 1.5]
STAIRCASE_45 = [1.2, 1.35, 1.5, 1.65, 1.8]
BOTTOM_STEPS = [1.5, 1.4, 1.3, 1.2, 1.1, 1.0, 0.9, 0.8]
BOTTOM_TARGET = 24.75e6
# 200 mVpp differential full scale
TONE_PEAK = 0.1
# the input's common mode moved this far above and below vcm for the held gain at 1 MHz
COMMON_MODE_SHIFT = 0.1


def emit_all(prefix, figures, keys):
    for key in keys:
        if key in figures:
            emit(prefix + key, figures[key])


DIAGNOSTICS = ["vtune_v", "master_amplitude_v", "master_mhz", "vddm_minus_vddq_mv", "vdd_minus_vddm_mv",
               "replica_minus_vddq_mv", "held_vdd_minus_vddm_mv", "hold_error_mv", "window_difference_mv", "vddm_v",
               "vdd_mean_v", "vddq_mean_v"]


def tuning(corner):
    """Edge and highest rail at the top of vtune, and the lowest edge the Q loop still holds."""
    # drive the pin through 100 Ohm, so that its pull-down leaves it at 1.8 V within 0.1 mV
    top = settle(corner, TOP_VTUNE, "top", SETTLE, vtune_ohms=100)
    emit_all("top_", top.figures, DIAGNOSTICS)
    master_to_edge = 1.0
    if top.ok:
        edge_top = measure.edge_hz(top.ac["freq"], top.ac["gain_db"])
        master_to_edge = edge_to_master(edge_top, top)
        emit("edge_top_mhz", edge_top / 1e6)
        emit("rail_max_v", max(top.figures[r] for r in ("vddm_mean_v", "vdd_mean_v", "vddq_mean_v")))
    else:
        log(f"{corner.name}: no top edge, because the settle failed ({top.reason})")

    steps = staircase(corner, BOTTOM_STEPS, STEP, "bottom_staircase")
    search = bottom_search(steps, master_to_edge, BOTTOM_TARGET, lambda step: confirm_bottom(corner, step, len(steps)))
    print(f"bottom search stopped because the {search.reason}", flush=True)
    emit("bottom_stop_code", search.code)
    if search.step is None:
        log(f"{corner.name}: no bottom edge, because no step kept the master oscillating and settled")
        return
    emit_all("bottom_", search.result.figures, DIAGNOSTICS)
    emit("bottom_vtune_v", search.step.vtune)
    emit("edge_bottom_mhz", search.edge_hz / 1e6)


def confirm_bottom(corner, step, count):
    """Settle at one step of the bottom staircase, giving the AC edge and the settle, or None."""
    index = BOTTOM_STEPS.index(step.vtune)
    result = settle(corner, step.vtune, f"bottom{index}", SETTLE)
    if not result.ok:
        log(f"{corner.name}: settle at vtune {step.vtune:.2f} V failed ({result.reason})")
        return None
    edge = measure.edge_hz(result.ac["freq"], result.ac["gain_db"])
    log(f"{corner.name}: bottom step {index + 1} of {count}, vtune {step.vtune:.2f} V, edge {edge / 1e6:.3f} MHz")
    return edge, result


def tuned40(corner):
    """Ripple, stopband, noise, power and HD3 at the 40 MHz setting."""
    target = 40e6
    tone_hz = target / 3
    tone_start = RELEASE + SETTLE
    try:
        result, _ = find_setting(corner, target, STAIRCASE_40, STEP, SETTLE, "tuned40",
                                 tone=(tone_hz, TONE_PEAK, tone_start, 1.6e-6), noise_stop_hz=target,
                                 step=STEP_HARMONICS, common_mode=COMMON_MODE_SHIFT)
    except SettingError as error:
        log(f"{corner.name}: no 40 MHz setting: {error}")
        return
    freq, gain = result.ac["freq"], result.ac["gain_db"]
    edge = measure.edge_hz(freq, gain)
    emit_all("", result.figures, DIAGNOSTICS + ["edge_mhz", "noise_uvrms", "power_mw"])
    emit("ripple_db", measure.ripple_db(freq, gain, edge))
    emit("stopband_db", measure.stopband_db(freq, gain, edge))
    emit("edge_to_master", edge_to_master(edge, result))
    gain_1mhz = measure.gain_at(freq, gain, 1e6)
    emit("gain_1mhz_db", gain_1mhz)
    emit("gain_cm_up_change_db", result.figures["gain_cm_up_db"] - gain_1mhz)
    emit("gain_cm_down_change_db", result.figures["gain_cm_down_db"] - gain_1mhz)
    waves = result.waves
    output = waves["v(outp)"] - waves["v(outn)"]
    emit("hd3_dbc", measure.hd3_dbc(waves["time"], output, tone_hz, tone_start + 0.5e-6, tone_start + 1.6e-6))

    # read the master's leak into the output while the input is still quiet
    spur, _ = measure.tone(waves["time"], output, 1e6 * result.figures["master_mhz"], tone_start - 1e-6, tone_start)
    emit("master_spur_db", 20 * np.log10(max(spur, 1e-12) / TONE_PEAK))


def mismatch(corner):
    """Ripple of one mismatch sample at its own 25 MHz setting."""
    try:
        result, _ = find_setting(corner, 25e6, STAIRCASE_MISMATCH, STEP, SETTLE_MISMATCH, "mismatch25")
    except SettingError as error:
        log(f"{corner.name}: sample {corner.seed}: no 25 MHz setting, so no ripple is printed: {error}")
        return
    freq, gain = result.ac["freq"], result.ac["gain_db"]
    ripple = measure.ripple_db(freq, gain, measure.edge_hz(freq, gain))
    emit_all("", result.figures, DIAGNOSTICS + ["edge_mhz"])
    emit("edge_to_master", edge_to_master(1e6 * result.figures["edge_mhz"], result))
    emit("ripple_db", ripple)
    emit("ripple_ok", 1 if ripple <= RIPPLE_LIMIT_DB else 0)


SETTLE_FIGURES = ["window_difference_mv", "master_amplitude_v", "master_amplitude_change_mv", "held_vddm_v",
                  "hold_error_mv"]


def report_settle(prefix, result):
    """Acceptance, window figures, held point, gain, edge and ripple of one settle, or why one is missing."""
    emit(prefix + "accepted", 1 if result.ok else 0)
    print(f"{prefix}reason: {result.reason}", flush=True)
    emit_all(prefix, result.figures, SETTLE_FIGURES)
    freq, gain = result.ac["freq"], result.ac["gain_db"]
    try:
        emit(prefix + "gain_1mhz_db", measure.gain_at(freq, gain, 1e6))
    except measure.MeasureError as error:
        print(f"{prefix}gain_1mhz_db: not measured, {error}", flush=True)
    try:
        edge = measure.edge_hz(freq, gain)
    except measure.MeasureError as error:
        print(f"{prefix}edge_mhz: not measured, {error}", flush=True)
        print(f"{prefix}ripple_db: not measured, no edge", flush=True)
        return
    emit(prefix + "edge_mhz", edge / 1e6)
    try:
        emit(prefix + "ripple_db", measure.ripple_db(freq, gain, edge))
    except measure.MeasureError as error:
        print(f"{prefix}ripple_db: not measured, {error}", flush=True)


def settle_comparison(corner):
    """A mismatch sample's 25 MHz setting, found with 5 us settles, then settled for 2 us at the same vtune."""
    setting, _ = find_setting(corner, 25e6, STAIRCASE_MISMATCH, STEP, SETTLE_MISMATCH, "mismatch25")
    vtune = setting.figures["vtune_v"]

    # run the short settle whatever its acceptance, because its hold and AC are what the comparison needs
    short = settle(corner, vtune, "short25", SETTLE_SHORT)
    if not short.ok:
        log(f"{corner.name}: sample {corner.seed}: the 2 us settle was not accepted ({short.reason})")

    emit("vtune_v", vtune)
    report_settle("settle5_", setting)
    report_settle("settle2_", short)


# the master is stopped by vtune at 0.5 V for 1 us, then restarts at the 45 MHz setting
RESTART_LOW = 0.5
RESTART_DROP = 1e-6
RESTART_WATCH = 4e-6


def wakeup(corner):
    """Wake-up, master start and bias start at one edge setting, with a tone at the edge.

    The confirming settle of the setting runs with the input quiet and gives the peak output before the
    master's amplitude builds. At the 45 MHz setting the tone run goes on to drop vtune below its range
    and bring it back.
    """
    edge_mhz = float(os.environ.get("SIGNOFF_EDGE_MHZ", "nan"))
    if not np.isfinite(edge_mhz):
        raise SettingError("SIGNOFF_EDGE_MHZ is not set")
    target = edge_mhz * 1e6
    levels = STAIRCASE_25 if edge_mhz < 35 else STAIRCASE_45
    name = f"wakeup{edge_mhz:g}"
    # the quiet settle is as long as the tone run, because the Q loop settles slowest at 45 MHz, ss, 85 C
    length = 5e-6
    try:
        setting, _ = find_setting(corner, target, levels, STEP, length - RELEASE, name)
    except SettingError as error:
        log(f"{corner.name}: no {edge_mhz:g} MHz setting: {error}")
        return
    vtune = setting.figures["vtune_v"]
    emit_all("", setting.figures, DIAGNOSTICS + ["edge_mhz"])
    emit("edge_to_master", edge_to_master(1e6 * setting.figures["edge_mhz"], setting))
    quiet = setting.waves
    quiet_output = np.abs(quiet["v(outp)"] - quiet["v(outn)"])
    emit("burst_peak_mv", 1e3 * quiet_output[quiet["time"] >= RELEASE].max())

    # run the tone at the edge from the start, and at 45 MHz the restart after it
    after = None
    restart = edge_mhz > 35
    if restart:
        drop, back = length + 10e-9, length + 10e-9 + RESTART_DROP
        returned = back + 10e-9
        after = [(length, vtune), (drop, RESTART_LOW), (back, RESTART_LOW), (returned, vtune),
                 (returned + RESTART_WATCH, vtune)]
    stop = after[-1][0] if after else length
    result = settle(corner, vtune, f"{name}_tone", length - RELEASE, tone=(target, 0.05, 0.0, stop), after=after)
    if not result.ok:
        log(f"{corner.name}: the tone run at vtune {vtune:.4f} V did not settle ({result.reason})")
        return
    emit_all("", result.figures, ["osc_out_error_pct", "osc_out_duty_pct"])
    lossless = lossless_vdd(corner, result.figures["vddq_mean_v"], f"lossless{edge_mhz:g}")
    emit("lossless_error_mv", 1e3 * (result.figures["vddm_mean_v"] - lossless))
    ac_gain = measure.gain_at(result.ac["freq"], result.ac["gain_db"], target)
    waves = result.waves
    everything = waves["time"]
    within = everything <= length
    time = everything[within]
    output = (waves["v(outp)"] - waves["v(outn)"])[within]
    # gain of the tone over sliding windows of four periods
    period = 1 / target
    starts = np.arange(RELEASE, length - 4 * period, period)
    gains = np.array([20 * np.log10(max(measure.tone(time, output, target, s, s + 4 * period)[0], 1e-12) / 0.05)
                      for s in starts])
    final_gain = gains[-1]
    emit("wakeup_us", 1e6 * (measure.settled_after(starts + 4 * period, gains, final_gain, 0.5) - RELEASE))
    emit("tone_minus_ac_db", final_gain - ac_gain)

    full_difference = master_difference(waves)
    difference = full_difference[within]
    envelope_starts = np.arange(RELEASE, length - 2 * period, period)
    envelope = np.array([measure.amplitude(time, difference, s, s + 2 * period) for s in envelope_starts])
    final_amplitude = envelope[-1]
    emit("vco_start_us",
         1e6 * (measure.settled_after(envelope_starts + 2 * period, envelope, final_amplitude,
                                      0.1 * final_amplitude) - RELEASE))
    probe = -waves["i(vprobe)"][within]
    emit("bias_start_us", 1e6 * (measure.settled_after(time, probe, probe[-1], 0.1 * abs(probe[-1])) - RELEASE))
    vref = waves[REFERENCE][within]
    final_vref = measure.mean(time, vref, length - WINDOW, length)
    emit("vref_start_us", 1e6 * (measure.settled_after(time, vref, final_vref, 0.01 * final_vref) - RELEASE))
    vddm = waves["v(xdut.vddm)"][within]
    final_vddm = measure.mean(time, vddm, length - WINDOW, length)
    reached = np.nonzero(vddm >= final_vddm)[0]
    if reached.size:
        # envelope over one period either side, because the master may pass through zero just then
        moment = time[reached[0]]
        around = (time >= moment - period) & (time <= moment + period)
        emit("seed_mv", 1e3 * np.max(np.abs(difference[around])))
    emit("rail_peak_v", max(waves[r].max() for r in ("v(xdut.vddm)", "v(xdut.vdd)", "v(xdut.vddq)")))
    if restart:
        stopped = measure.amplitude(everything, full_difference, back - 2 * period, back)
        emit("restart_low_amplitude_mv", 1e3 * stopped)
        restart_us = restart_time(everything, full_difference, returned, after[-1][0], period,
                                  result.figures["master_amplitude_v"])
        if restart_us is None:
            log(f"{corner.name}: the master did not come back to its settled amplitude after vtune returned")
        else:
            emit("restart_us", restart_us)


def restart_time(time, difference, back, stop, period, settled):
    """Time from vtune's return until the master's envelope stays within 10% of its settled amplitude.

    None when the envelope at the end is not within 10% of the amplitude settled before the drop.
    """
    starts = np.arange(back, stop - 2 * period, period)
    envelope = np.array([measure.amplitude(time, difference, s, s + 2 * period) for s in starts])
    if abs(envelope[-1] - settled) > 0.1 * settled:
        return None
    return 1e6 * (measure.settled_after(starts + 2 * period, envelope, settled, 0.1 * settled, start=back) - back)


LOOP_VTUNE = [0.8, 1.8]
# each loop is broken at the gate of its amplifier's feedback input
LOOPS = {"xbuffer_d": ("supply_buffer", "xin_fb", "pm_vdd_deg"),
         "xbuffer_q": ("supply_buffer", "xin_fb", "pm_vddq_deg"),
         "xqbias": ("qbias", "xn_in_fb", "pm_qbias_deg")}


def opened_netlist(corner):
    """Opened copies of the loop blocks and of the top level, written beside the run."""
    cells = Path(corner.netlist).read_text()
    blocks = {block: break_at_gate(cells, block, device, (ROOT / f"ip/{block}.spice").read_text())
              for block, device, _ in LOOPS.values()}
    top, ports = open_top((ROOT / "ip/gmc_filter.spice").read_text(), list(LOOPS), "gmc_filter_loop")
    path = corner.workdir / "loop_open.spice"
    corner.workdir.mkdir(parents=True, exist_ok=True)
    path.write_text("\n\n".join(list(blocks.values()) + [top]) + "\n")
    return path, ports


def loop_margins(corner, vtune, name, path, ports):
    """Middlebrook injections into each opened loop at one held point."""
    sources = [f".include {path}"]
    for instance in LOOPS:
        sources += [f"vinj_{instance} {instance}_in {instance}_return dc 0 ac 0",
                    f"iinj_{instance} 0 {instance}_return dc 0 ac 0"]
    held = ["alter vin acmag = 0"]
    for instance in LOOPS:
        for kind, source in (("v", f"vinj_{instance}"), ("i", f"iinj_{instance}")):
            held += [f"alter {source} acmag = 1", "ac dec 40 1k 2g",
                     f"let ret_re = real(v({instance}_return))", f"let ret_im = imag(v({instance}_return))",
                     f"let in_re = real(v({instance}_in))", f"let in_im = imag(v({instance}_in))",
                     f"let src_re = real(i(vinj_{instance}))", f"let src_im = imag(i(vinj_{instance}))",
                     f"wrdata {name}_{instance}_{kind}.txt ret_re ret_im in_re in_im src_re src_im",
                     f"alter {source} acmag = 0"]
    result = settle(corner, vtune, name, SETTLE, held=held, extra="\n".join(sources), top="gmc_filter_loop",
                    extra_nodes=" ".join(ports), replica="v(xqbias_return)")
    if not result.ok:
        # the margins need a held point only, so a master still growing at the bottom of vtune is noted
        log(f"{corner.name}: held point at vtune {vtune} V taken with the {result.reason}")
    margins = {}
    for instance, (_, _, figure) in LOOPS.items():
        voltage = table(corner.workdir / f"{name}_{instance}_v.txt")
        current = table(corner.workdir / f"{name}_{instance}_i.txt")
        # i(vinj) runs from the input side through the source to the return side
        into_input = -(current["src_re"] + 1j * current["src_im"])
        loop_gain = measure.double_injection(voltage["ret_re"] + 1j * voltage["ret_im"],
                                             voltage["in_re"] + 1j * voltage["in_im"],
                                             1 - into_input, into_input)
        margins[figure] = measure.phase_margin_deg(voltage["frequency"], loop_gain)
        log(f"{corner.name}: vtune {vtune} V, {instance} phase margin {margins[figure]:.1f} deg")
    return margins


def loop(corner):
    """Phase margins of buffer A, buffer B and the qbias regulation at both ends of vtune, worst printed."""
    path, ports = opened_netlist(corner)
    results = [loop_margins(corner, vtune, f"loop{k}", path, ports) for k, vtune in enumerate(LOOP_VTUNE)]
    for _, _, figure in LOOPS.values():
        for vtune, margins in zip(LOOP_VTUNE, results):
            emit(f"{figure[:-4]}_at_{int(round(vtune * 10)):02d}_deg", margins[figure])
        emit(figure, measure.worst([m[figure] for m in results], highest_is_worse=False))


def model(corner):
    """Gain of the Verilog-A ladder against the transistors' at their edge, 40 MHz setting."""
    result, _ = find_setting(corner, 40e6, STAIRCASE_40, STEP, SETTLE, "model40")
    emit_all("", result.figures, DIAGNOSTICS + ["held_vdd_v", "held_vddq_v"])
    vdd, vddq = result.figures["held_vdd_v"], result.figures["held_vddq_v"]

    # characterise the unit at the held rails, near the edge
    unit = characterise(corner, vdd, vddq, 1e6 * result.figures["edge_mhz"])
    for key, scale, unit_name in PARAMETER_FIGURES:
        emit(f"model_{key}_{unit_name}", scale * unit.values[key])
    emit("model_gm_ms", 1e3 * unit.gm)
    emit("model_go_us", 1e6 * unit.go)
    emit("cell_go_at_edge_us", 1e6 * unit.go_edge)

    freq, gain = simulate(corner, unit, vdd, vddq)
    figures = compare(result.ac["freq"], result.ac["gain_db"], freq, gain)
    emit("transistor_edge_mhz", figures["edge_mhz"])
    emit("transistor_gain_db", figures["gain_db"])
    for key in ("model_edge_mhz", "model_gain_db", "model_gain_at_model_edge_db", "gain_difference_db",
                "gain_error_db"):
        emit(key, figures[key])


BENCHES = {"tuning": tuning, "tuned40": tuned40, "mismatch": mismatch, "wakeup": wakeup, "loop": loop, "model": model,
           "settle_comparison": settle_comparison, "drops": rail_drops, **RECORD_BENCHES}


def main(name):
    corner = Corner.from_environment()
    log(f"{corner.name}: bench {name} at vpp {corner.vpp} V, {corner.temp} C")
    BENCHES[name](corner)
