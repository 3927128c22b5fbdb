"""Settings, settles and held analyses of the whole macro."""

from dataclasses import dataclass, field

import numpy as np

from . import measure
from .spice import SimulationError, log, macro, run, table

RELEASE = 50.5e-9
WINDOW = 0.5e-6
# Steps of 0.4 ns hold the settled figures within 0.2% of those at 0.2 ns and take 40% less CPU. A run
# that reads harmonics keeps 0.2 ns.
STEP_TONE = "0.4n"
STEP_HARMONICS = "0.2n"
# Runs without a tone step at 0.8 ns. Against 0.4 ns the settled vddm moved by 7 uV and the master read
# 0.4% low at 45 MHz, which the AC edge at the held point does not see, for 30% less CPU.
STEP_SEARCH = "0.8n"
MASTER = ("v(xdut.osc_p)", "v(xdut.osc_n)")
OUTPUT = "v(osc_out)"
RAILS = ("v(xdut.vddm)", "v(xdut.vdd)", "v(xdut.vddq)")
REPLICA = "v(xdut.xqbias.vrep)"
REFERENCE = "v(xdut.vref)"

# bench devices: an ideal hold on vddm, open until altered, and one mirror of the bias line
PROBES = """
rhold xdut.vddm hold 1e12
vhold hold 0 dc 0
xprobe probe_drain xdut.ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe probe_drain 0 1.5
"""


class SettingError(RuntimeError):
    """A setting search or settle that cannot give a figure."""


@dataclass
class Step:
    vtune: float
    master_hz: float
    amplitude: float
    drift_mv: float
    oscillating: bool


@dataclass
class Settle:
    vtune: float
    ok: bool
    reason: str
    figures: dict = field(default_factory=dict)
    waves: dict = field(default_factory=dict)
    ac: dict = field(default_factory=dict)


def master_difference(waves):
    return waves[MASTER[0]] - waves[MASTER[1]]


def staircase(corner, levels, step_time, name="staircase", wake_time=2.5e-6):
    """One transient that steps vtune and reads the master's frequency at osc_out on each step.

    The first step is longer by wake_time, because it also holds the wake-up from power-down.
    """
    ends = RELEASE + wake_time + step_time * np.arange(1, len(levels) + 1)
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        points += [f"{ends[k - 1]:.9g} {levels[k - 1]}", f"{ends[k - 1] + 10e-9:.9g} {levels[k]}"]
    body = macro(corner, f"vtune_source vtune_source 0 pwl({' '.join(points)})")
    control = (f"save {' '.join(MASTER)} {OUTPUT} v(xdut.vddm)\n"
               f"tran {STEP_SEARCH} {ends[-1]:.9g} 0 {STEP_SEARCH}\n"
               f"wrdata {name}.txt {' '.join(MASTER)} {OUTPUT} v(xdut.vddm)")
    run(corner, name, body, control)
    waves = table(corner.workdir / f"{name}.txt")
    time = waves["time"]
    difference = master_difference(waves)
    output = waves[OUTPUT] - corner.vccd / 2
    steps = []
    for level, end in zip(levels, ends):
        try:
            frequency = measure.frequency_hz(time, output, end - WINDOW, end)
            swing = measure.amplitude(time, difference, end - WINDOW, end)
        except measure.MeasureError:
            frequency, swing = float("nan"), 0.0
        drift = 1e3 * (measure.mean(time, waves["v(xdut.vddm)"], end - WINDOW / 2, end)
                       - measure.mean(time, waves["v(xdut.vddm)"], end - WINDOW, end - WINDOW / 2))
        steps.append(Step(level, frequency, swing, drift, swing > 0.01 and np.isfinite(frequency)))
        log(f"{corner.name}: vtune {level:.3f} V, master {frequency / 1e6:.2f} MHz, amplitude {swing:.3f} V, "
            f"vddm drift {drift:.2f} mV")
    return steps


def edge_to_master(edge_hz, result):
    """Ratio of the filter's edge to the master's frequency in one settle."""
    return edge_hz / (1e6 * result.figures["master_mhz"])


def interpolate_setting(steps, target_hz):
    """vtune at which the master's frequency crosses the target, from neighbouring steps."""
    usable = [s for s in steps if s.oscillating]
    usable.sort(key=lambda s: s.vtune)
    for low, high in zip(usable, usable[1:]):
        if (low.master_hz - target_hz) * (high.master_hz - target_hz) <= 0 and low.master_hz != high.master_hz:
            slope = (high.master_hz - low.master_hz) / (high.vtune - low.vtune)
            return low.vtune + (target_hz - low.master_hz) / slope, slope
    raise SettingError(f"no two oscillating steps bracket {target_hz / 1e6:.2f} MHz")


def settle(corner, vtune, name, settle_time=5e-6, tone=None, analyses=True, noise_stop_hz=None, held=None,
           extra="", top="gmc_filter", extra_nodes="", replica=REPLICA, vtune_ohms=10e3, step=None, after=None,
           common_mode=None):
    """Wake the macro at one vtune, check that the Q loop settled, then hold vddm and run AC.

    after is a list of (time, vtune) points that the pin follows once the settle is over; the run then
    lasts until the last of them. common_mode, in V, adds the held gain at 1 MHz with the input's common
    mode that far above and below vcm.
    """
    if step is None:
        step = STEP_SEARCH if tone is None else STEP_TONE
    stop = RELEASE + settle_time
    input_source = ""
    if tone is not None:
        frequency, amplitude, start, length = tone
        input_source = f"sin(0 {amplitude} {frequency} {start})"
        stop = max(stop, start + length)
    vtune_source = f"vtune_source vtune_source 0 dc {vtune} ac 0"
    if after:
        if after[0][0] < RELEASE + settle_time:
            raise SettingError("the vtune points after a settle must start after it")
        points = [(0.0, vtune)] + list(after)
        vtune_source += " pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"
        stop = max(stop, after[-1][0])
    body = macro(corner, vtune_source, input_source, PROBES + extra, top, extra_nodes, vtune_ohms)
    end = RELEASE + settle_time
    control = [
        f"save {' '.join(MASTER)} {OUTPUT} {' '.join(RAILS)} {replica} {REFERENCE} i(vpp) i(vccd) i(vtune_source)"
        f" i(vprobe) v(outp) v(outn)",
        f"tran {step} {stop:.9g} 0 {step}",
        f"wrdata {name}.txt {' '.join(MASTER)} {OUTPUT} {' '.join(RAILS)} {replica} {REFERENCE} i(vpp) i(vccd)"
        f" i(vtune_source) i(vprobe) v(outp) v(outn)",
        f"meas tran vddm_mean avg v(xdut.vddm) from={end - WINDOW:.9g} to={end:.9g}",
    ]
    if analyses:
        control += [
            "save all",
            "alter vhold dc = vddm_mean",
            "alter rhold = 1",
            "op",
            "let held_vddm = v(xdut.vddm)",
            "let held_vdd = v(xdut.vdd)",
            "let held_vddq = v(xdut.vddq)",
            f"let held_vref = {REFERENCE}",
            "print held_vddm held_vdd held_vddq held_vref",
        ]
        control += held or ["ac dec 100 0.5meg 1g", f"wrdata {name}_ac.txt vdb(outp,outn)"]
        if noise_stop_hz:
            control += [
                f"noise v(outp,outn) vin dec 20 1meg {noise_stop_hz:.9g}",
                "setplot noise2",
                "print inoise_total",
            ]
        if common_mode:
            for label, shift in (("up", common_mode), ("down", -common_mode)):
                control += [f"alter vshift dc = {shift:.6g}", "ac lin 1 1meg 1meg",
                            f"let gain_cm_{label} = vdb(outp,outn)", f"print gain_cm_{label}"]
            control += ["alter vshift dc = 0"]
    values = run(corner, name, body, "\n".join(control))
    waves = table(corner.workdir / f"{name}.txt")
    result = Settle(vtune, True, "settled", waves=waves)
    time = waves["time"]
    vddm = waves["v(xdut.vddm)"]
    difference = master_difference(waves)
    window_a = measure.mean(time, vddm, end - 2 * WINDOW, end - WINDOW)
    window_b = measure.mean(time, vddm, end - WINDOW, end)
    amplitude_a = measure.amplitude(time, difference, end - 2 * WINDOW, end - WINDOW)
    amplitude_b = measure.amplitude(time, difference, end - WINDOW, end)
    figures = result.figures
    figures["window_difference_mv"] = 1e3 * (window_b - window_a)
    figures["master_amplitude_v"] = amplitude_b
    figures["master_amplitude_change_mv"] = 1e3 * (amplitude_b - amplitude_a)
    figures["vddm_v"] = window_b
    for rail in RAILS:
        figures[rail[7:-1] + "_mean_v"] = measure.mean(time, waves[rail], end - WINDOW, end)
    figures["vddm_minus_vddq_mv"] = 1e3 * (figures["vddm_mean_v"] - figures["vddq_mean_v"])
    figures["vdd_minus_vddm_mv"] = 1e3 * (figures["vdd_mean_v"] - figures["vddm_mean_v"])
    figures["replica_minus_vddq_mv"] = 1e3 * (measure.mean(time, waves[replica], end - WINDOW, end)
                                              - figures["vddq_mean_v"])
    try:
        figures["master_mhz"] = measure.frequency_hz(time, difference, end - WINDOW, end) / 1e6
    except measure.MeasureError:
        figures["master_mhz"] = float("nan")
    output = waves[OUTPUT] - corner.vccd / 2
    try:
        figures["osc_out_error_pct"] = 100 * (measure.frequency_hz(time, output, end - WINDOW, end)
                                             / (1e6 * figures["master_mhz"]) - 1)
        figures["osc_out_duty_pct"] = 100 * measure.duty_cycle(time, output, 0.0, end - WINDOW, end)
    except measure.MeasureError:
        log(f"{corner.name}: osc_out gave no frequency or duty cycle in {name}")
    current = -(waves["i(vpp)"] * corner.vpp + waves["i(vccd)"] * corner.vccd + waves["i(vtune_source)"] * vtune)
    figures["power_mw"] = 1e3 * measure.mean(time, current, end - WINDOW, end)
    if abs(figures["window_difference_mv"]) > 1.0:
        result.ok, result.reason = False, "vddm still moving"
    elif amplitude_b < 0.01:
        result.ok, result.reason = False, "master not oscillating"
    elif abs(amplitude_a - amplitude_b) > 0.1 * amplitude_b:
        result.ok, result.reason = False, "master amplitude still moving"
    if analyses:
        if not {"held_vddm", "held_vdd", "held_vddq", "held_vref"} <= values.keys():
            raise SimulationError(f"{name}: the held operating point was not printed")
        # the operating point starts from nothing, so check that it found vref where the transient left it
        vref_mean = measure.mean(time, waves[REFERENCE], end - WINDOW, end)
        if abs(values["held_vref"] - vref_mean) > 0.005:
            raise SimulationError(f"{name}: the held point has vref at {values['held_vref']:.4f} V, "
                                  f"the transient at {vref_mean:.4f} V")
        for rail in ("vddm", "vdd", "vddq"):
            figures[f"held_{rail}_v"] = values[f"held_{rail}"]
        figures["hold_error_mv"] = 1e3 * (values["held_vddm"] - window_b)
        figures["held_vdd_minus_vddm_mv"] = 1e3 * (values["held_vdd"] - values["held_vddm"])
        if held is None:
            ac = table(corner.workdir / f"{name}_ac.txt")
            result.ac = {"freq": ac["frequency"], "gain_db": ac["vdb(outp,outn)"]}
        if noise_stop_hz:
            if "inoise_total" not in values:
                raise SimulationError(f"{name}: noise total was not printed")
            figures["noise_uvrms"] = 1e6 * values["inoise_total"]
        if common_mode:
            if not {"gain_cm_up", "gain_cm_down"} <= values.keys():
                raise SimulationError(f"{name}: the gains with the common mode moved were not printed")
            figures["gain_cm_up_db"] = values["gain_cm_up"]
            figures["gain_cm_down_db"] = values["gain_cm_down"]
    log(f"{corner.name}: settle at vtune {vtune:.4f} V: {result.reason}, vddm {window_b:.4f} V, "
        f"amplitude {amplitude_b:.3f} V, window difference {figures['window_difference_mv']:.2f} mV")
    return result


@dataclass
class BottomSearch:
    reason: str
    code: int
    step: Step = None
    edge_hz: float = float("nan")
    result: Settle = None


def bottom_search(steps, master_to_edge, target_hz, confirm):
    """Walk a falling vtune staircase to the lowest edge that the Q loop holds.

    A step whose master frequency, scaled by master_to_edge, is above the target is passed without a
    settle. Every other step is confirmed by confirm(step), which gives (edge_hz, settle) or None, and
    the walk goes on while the confirmed edge is above the target and the master oscillates and settles.
    The lowest good step is confirmed at the end if no settle has read it yet.
    """
    search = BottomSearch("vtune reached the end of the staircase", 3)
    lowest = None
    for step in steps:
        if not step.oscillating:
            search.reason, search.code = f"master stopped at vtune {step.vtune:.2f} V", 2
            break
        if abs(step.drift_mv) > 1.0:
            search.reason, search.code = f"vddm not settled at vtune {step.vtune:.2f} V", 4
            break
        lowest = step
        if step.master_hz * master_to_edge > target_hz:
            continue
        confirmed = confirm(step)
        if confirmed is None:
            search.reason, search.code = f"settle failed at vtune {step.vtune:.2f} V", 5
            return search
        search.step, (search.edge_hz, search.result) = step, confirmed
        if search.edge_hz <= target_hz:
            search.reason, search.code = f"edge at or below {target_hz / 1e6:g} MHz at vtune {step.vtune:.2f} V", 1
            return search
    if lowest is not None and search.step is not lowest:
        confirmed = confirm(lowest)
        if confirmed is not None:
            search.step, (search.edge_hz, search.result) = lowest, confirmed
    return search


def find_setting(corner, target_hz, levels, step_time, settle_time, name, **settle_options):
    """Staircase on the master, one confirming settle and at most one correction."""
    steps = staircase(corner, levels, step_time, name + "_staircase")
    vtune, slope = interpolate_setting(steps, target_hz)
    for attempt in range(2):
        result = settle(corner, vtune, f"{name}_settle{attempt}", settle_time, **settle_options)
        if not result.ok:
            raise SettingError(f"settle at vtune {vtune:.4f} V failed: {result.reason}")
        edge = measure.edge_hz(result.ac["freq"], result.ac["gain_db"])
        result.figures["edge_mhz"] = edge / 1e6
        error = edge / target_hz - 1
        log(f"{corner.name}: edge {edge / 1e6:.3f} MHz at vtune {vtune:.4f} V ({100 * error:+.2f}%)")
        if abs(error) <= 0.01:
            result.figures["vtune_v"] = vtune
            return result, steps
        vtune += (target_hz - edge) / (slope * edge_to_master(edge, result))
    raise SettingError(f"edge {edge / 1e6:.3f} MHz still more than 1% from {target_hz / 1e6:.1f} MHz")


LOSSLESS_OFFSETS_MV = list(range(-60, 21, 5))


def lossless_vdd(corner, vddq, name="lossless"):
    """Small-signal lossless vdd of one filter cell at a given vddq, from its differential output conductance."""
    body = f"""
vq vddq 0 {vddq}
vd vdd 0 {vddq}
xvcm vdd 0 vc vcm_ref
xcell vc vc outp outn vdd vddq 0 gm_cell
itest outn outp dc 0 ac 1u
"""
    control = []
    for k, offset in enumerate(LOSSLESS_OFFSETS_MV):
        control += [f"alter vd dc = {vddq + offset / 1e3:.6f}", "ac lin 1 1k 1k",
                    f"let g{k} = real(1u / (v(outp) - v(outn)))", f"print g{k}"]
    values = run(corner, name, body, "\n".join(control))
    offsets = np.array(LOSSLESS_OFFSETS_MV, dtype=float)
    try:
        conductance = np.array([values[f"g{k}"] for k in range(len(offsets))])
    except KeyError as error:
        raise SimulationError(f"{name}: conductance {error} was not printed") from error
    falling = np.nonzero((conductance[:-1] > 0) & (conductance[1:] <= 0))[0]
    if falling.size != 1:
        raise SimulationError(f"{name}: no single lossless point between -60 and +20 mV")
    k = falling[0]
    offset = offsets[k] + conductance[k] / (conductance[k] - conductance[k + 1]) * (offsets[k + 1] - offsets[k])
    return vddq + offset / 1e3
