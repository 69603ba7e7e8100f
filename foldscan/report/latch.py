"""Latch skew sections"""

import math

from foldscan import compare
from foldscan.latch import mtbf
from foldscan.latch import study as latch_study
from foldscan.latch.fits import SIDES
from foldscan.latch.skew import FALLING, RISING
from foldscan.measure import MeasureError
from foldscan.report import slopes
from foldscan.report.common import FF, PS, number, plain
from foldscan.report.latch_plots import clear, draw_latch, draw_mtbf
from foldscan.report.reading import farads, load_label, load_skew, skew_loads, sweep_errors

# MTBF conditions: data toggles at a sixteenth of the clock, setup 0.5 ns
DATA_SHARE, SETUP = 1 / 16, 0.5e-9
TABLE_CLOCKS = (100e6, 200e6)

# Analysis of Metastable Operation in a CMOS Dynamic D-Latch: the static latch's window (section 5)
# and the dynamic latch's TC1, TC2, A and tau (section 4)
PAPER_T0, PAPER_TAU = 3.9576e-9, 0.18392e-9
PAPER_TC1, PAPER_TC2, PAPER_A, PAPER_DYNAMIC_TAU = 0.05722e-9, 0.11655e-9, 0.59903e-9, 0.15014e-9

# Figures printed in % (the others are shares of an allowance)
PERCENT = {"tr_meas", "model_tau", "slave_tau", "window_unseen"}

MODE_TEXT = {"static": "static latch", "dynamic": "dynamic latch", "flop": "flop"}

DIRECTION_TEXT = {"rise": "rising", "fall": "falling"}


def read_skew(folder, cell, directions, required=False):
    """A latch's CELL_skew.json, or None where it is missing and the caller does not require it."""
    path = folder / f"{cell}_skew.json"
    if path.is_file():
        return load_skew(path, cell, directions)
    if required:
        raise FileNotFoundError(f"no skew study for {cell}: {path} is missing (run python -m foldscan study)")
    return None


def sweeps_of(summary, directions):
    """(load name, direction, sweep or None) in table order."""
    return [(name, direction, summary["sweeps"].get(name, {}).get(direction))
            for name in skew_loads(summary) for direction in directions]


# Run time

def latch_time_table(latches):
    """Each latching cell's sweeps: how many, their summed and longest wall time, and its models' run."""
    if not latches:
        return []
    lines = ["The latch sweeps run in parallel, one ngspice process for each load and D direction, so their summed "
             "time is the work done rather than the time the study took:", "",
             "| latch | sweeps | failed | summed sweep time [s] | longest sweep [s] | hold model [s] |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for cell, summary, _ in latches:
        if summary is None:
            lines.append(f"| {cell} | no skew study | - | - | - | - |")
            continue
        times = sweep_times(summary)
        total += sum(times)
        longest = number(max(times, default=None), ".1f")
        lines.append(f"| {cell} | {len(times)} | {len(sweep_errors(summary))} | {sum(times):.1f} | {longest} "
                     f"| {number(model_seconds(summary), '.2f')} |")
    lines += ["", f"The latches' sweeps took {total:.1f} s in all."]
    if any(summary is not None and summary.get("mode") == "flop" for _, summary, _ in latches):
        lines[-1] += (" A flop's sweeps are its master's and its slave's, and its model time is that of its slave "
                      "loop's small-signal models.")
    return lines + [""]


def sweep_times(summary):
    """Wall time of every sweep of a latch, a flop's master and slave alike."""
    tables = [summary["sweeps"], summary.get("slave_sweeps", {})]
    return [sweep["seconds"] for table in tables for by in table.values() for sweep in by.values()]


def model_seconds(summary):
    """Wall time of the hold loop's model, or the sum of a flop's slave models; None where there is none."""
    if summary.get("mode") == "flop":
        models = summary.get("slave_models", {})
        return sum(model["seconds"] for model in models.values()) if models else None
    return summary.get("model", {}).get("seconds")


# Per latch

def skew_section(cell, summary, shown, settings, out, restarts=None):
    """One latch's skew study: figures, the sweep table, its plots and, where the file has them, the load sections."""
    lines = [f"## {cell}: skew study", ""]
    if summary is None:
        clear(cell, out)
        return lines + [f"No skew study: {shown} is missing. python -m foldscan study writes it when the sweeps of "
                        f"{cell} run; this report has none of its figures.", ""]
    directions = settings["directions"]
    drawn = draw_latch(summary, directions, out)
    unseen = summary.get("unseen_load")
    count = len(summary["loads"])
    loads_text = f"{count} characterised loads" + (f" and the unseen load of {farads(unseen) * FF:g} fF"
                                                   if unseen else "")
    lines += [f"From {shown}: {cell} at {summary['corner']}, swept at {loads_text} with D "
              f"{' and '.join(DIRECTION_TEXT.get(d, d) for d in directions)}. {rows_text(cell)}", ""]
    lines += figure_table(cell, summary) + [""]
    lines += sweep_table(summary, directions) + [""]
    lines += error_lines(summary)
    if "skew" in drawn:
        lines += [f"![tr against Delta T, {cell}]({drawn['skew']})", ""]
    if "checks" in drawn:
        lines += [f"![check skew errors, {cell}]({drawn['checks']})", "", check_count(summary), ""]
    lines += [hidden_text(summary, directions), ""]
    lines += slopes.loop_section(cell, summary, directions, out, restarts=restarts)
    if "unseen" in summary["figures"] or "model" in summary["figures"]:
        lines += load_section(cell, summary, drawn)
    if "load_moves" in summary["figures"]:
        lines += moves_section(cell, summary, directions)
    return lines


def rows_text(cell):
    spec = latch_study.spec_file(cell).relative_to(latch_study.ROOT)
    return f"Its figures are judged by the rows NAME_{compare.short(cell)} of {spec}."


def figure_table(cell, summary):
    """The figures the rows judge, with their limits."""
    spec = latch_study.spec_file(cell)
    lines = ["| figure | value | limit |", "|---|---|---|"]
    for name, value in latch_study.bench_figures(summary):
        unit = " %" if name in PERCENT else ""
        limit = compare.spec_limit(f"{name}_{compare.short(cell)}", spec)
        shown = f"{value:.3g}{unit}" if math.isfinite(value) else "unbounded (a sweep or a check failed)"
        lines.append(f"| {name} | {shown} | {'no row' if limit is None else f'{limit:g}{unit}'} |")
    return lines


def sweep_table(summary, directions):
    """A row per load and direction: Tc, tr0, each side's fit, the floors, the check skews, .meas, run time."""
    head = ["C_L [fF]", "D", "Tc [ps]", "tr0 [ps]", "tau right [ps]", "tau left [ps]", "T0 right [ps]",
            "T0 left [ps]", "T0 [ps]", "floor right [s]", "floor left [s]", "fit_limit [s]", "points right / left",
            "worst check error", "tr against .meas [%]", "time [s]"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for name, direction, sweep in sweeps_of(summary, directions):
        label = load_label(summary, name)
        if sweep is None:
            lines.append(f"| {label} | {direction} | failed (below) |" + " - |" * (len(head) - 3))
            continue
        fits = sweep["fits"]
        cells = [f"{sweep['tc'] * PS:.4g}", f"{sweep['tr0'] * PS:.4g}",
                 *(tau_text(fits[side]) for side in SIDES), *(f"{fits[side]['t0'] * PS:.4g}" for side in SIDES),
                 f"{sweep['t0'] * PS:.4g}", *(floor_text(sweep["floor"].get(side)) for side in SIDES),
                 f"{sweep['fit_limit']:.2g}", " / ".join(str(fits[side]["points"]) for side in SIDES),
                 share_text(sweep["check_worst"]), f"{sweep['meas']['pct']:.2g}", f"{sweep['seconds']:.1f}"]
        lines.append(f"| {label} | {direction} | " + " | ".join(cells) + " |")
    return lines


def tau_text(fit):
    return "no window" if fit["t0"] == 0.0 else f"{fit['tau'] * PS:.4g}"


def floor_text(value):
    return "none" if value is None else f"{value:.2g}"


def share_text(value):
    return f"{value:.3g}" if math.isfinite(value) else "unbounded"


def skew_intro(settings, modes=()):
    """How a sweep runs and how to read its table and plot; said once for every latch, with a note for each
    other mode among them."""
    directions = " and ".join(DIRECTION_TEXT.get(d, d) for d in settings["directions"])
    sweep = (f"Each latch is swept at its loads (study.toml [latches.CELL]) with D {directions}. A sweep is one "
             f"ngspice process. It finds the window centre Tc by bisection, then moves D to Tc +/- Delta T on both "
             f"sides, with Delta T from {settings['delta_max'] * PS:g} ps down to {settings['delta_min']:g} s "
             f"({settings['per_decade']} runs a decade), and adds the check skews, which no fit uses, and a normal "
             f"run. tr runs from the clock's 50 % point to the output's last crossing of {RISING * 100:g} % "
             f"(rising) or {FALLING * 100:g} % (falling) of VDD. The right side (D before Tc) takes the new level "
             "and the left side (D after Tc) keeps the old one. Each side has its own fit tr = tau ln(T0 / Delta T), "
             "and T0 of the window is the sum of the sides' T0.")
    lines = ["## Latch skew sweeps", "", sweep, "", sweep_notes(settings), "", plot_notes(), ""]
    return lines + mode_notes(modes)


def mode_notes(modes):
    """Where the dynamic latch and a flop depart from the sweep above."""
    notes = []
    if "flop" in modes:
        notes.append("A flop's master is swept in this way with CLK held high after the closing edge, and its "
                     "slave again with CLK falling while the master still hangs. Its section adds the slave "
                     "loop's small-signal model.")
    if "dynamic" in modes:
        notes.append("The dynamic latch has no loop and so no window centre. Its sweeps find the region boundaries "
                     "TC1 and TC2 instead, and its section says how they run and how to read them.")
    return [" ".join(notes), ""] if notes else []


def sweep_notes(settings):
    return (f"In the tables below, Tc is the skew of D before the closing clock edge at the centre of the window, and tr0 is tr of the "
            f"normal run {settings['normal_skew'] * PS:g} ps past it. A side's floor is the first Delta T, going "
            f"down the list, where tr gains less than {settings['floor_share'] * 100:g} % of its median gain a decade "
            f"(none: every decade gains enough). The fits use the metastable runs at Delta T of fit_limit and more, "
            f"which is 100 times the higher floor. A check skew's error is |predicted - measured tr| as a share of "
            f"its allowance, the larger of {settings['check_share'] * 100:g} % of tr and "
            f"{settings['check_least'] * PS:g} ps, so 1 uses the whole allowance. The .meas column compares tr of the run nearest "
            f"Delta T = {settings['meas_delta']:g} s on the right side with the deck's own .meas of it.")


def error_lines(summary):
    errors = summary["errors"]
    if not errors:
        return ["Failed runs: none.", ""]
    lines = ["Failed runs (a failed sweep has no row values and no plot panel):", ""]
    lines += [f"- {error_label(key)}: {plain(reason)}" for key, reason in errors.items()]
    return lines + [""]


def error_label(key):
    """What an error key names: a sweep (a flop's says master or slave), a model or the dynamic latch's transfer."""
    if key == "model":
        return "hold model"
    if key == "transfer":
        return "output inverter's transfer"
    if key.startswith(("master ", "slave ")) and "/" in key:
        part, name = key.split(" ", 1)
        return f"{part} sweep {name}"
    return key if key.startswith("slave model ") else f"sweep {key}"


def plot_notes():
    return ("In the plots of tr against Delta T, each row of panels is a load and each column a D direction. Filled markers are the right side (D before "
            "Tc, the new level taken) and open markers the left side (D after Tc, the old level kept). Circles are "
            "metastable runs, squares normal runs and crosses runs that ended on the other side's level. The lines "
            "are each side's fit over the runs it uses, the stars the check skews, the dotted vertical line "
            "fit_limit and the dotted horizontal line tr0. Runs that show no change or end censored have no tr and "
            "are marked along the bottom of the panel.")


def check_errors(summary):
    """(side, error) of every check skew of every sweep."""
    return [(check["side"], check["error"]) for by in summary["sweeps"].values() for sweep in by.values()
            for check in sweep["checks"]]


def check_count(summary):
    errors = [error for _, error in check_errors(summary)]
    unbounded = sum(not math.isfinite(error) for error in errors)
    sweeps = sum(len(by) for by in summary["sweeps"].values())
    return (f"The histogram holds {len(errors) - unbounded} check skews of {sweeps} sweeps, as shares of their "
            f"allowance. {unbounded} more are unbounded (a check skew below fit_limit or not metastable) and are not "
            "drawn." if unbounded else f"The histogram holds the {len(errors)} check skews of {sweeps} sweeps, as "
            "shares of their allowance.")


def hidden_sides(summary, directions):
    """(load, direction, side, visible_from or None) of each side that shows its hang only from a tr on, or
    (None) has no window at all.

    A side is hidden where runs of its list above its first fitted run end with no change: the buffered output
    stayed at its level while the latch hung for less than visible_from."""
    found = []
    for name, direction, sweep in sweeps_of(summary, directions):
        if sweep is None:
            continue
        for side in SIDES:
            fit = sweep["fits"][side]
            if fit["t0"] == 0.0:
                found.append((name, direction, side, None))
                continue
            top = max(fit.get("used") or [0.0])
            quiet = any(run["side"] == side and run["kind"] == "sweep" and run["delta"] > top
                        and run["region"] == "no change" for run in sweep["runs"])
            if math.isfinite(fit["visible_from"]) and quiet:
                found.append((name, direction, side, fit["visible_from"]))
    return found


def hidden_text(summary, directions):
    found = hidden_sides(summary, directions)
    if not found:
        return "Every side of every sweep shows its hang at the output from the top of the Delta T list on."
    shown, none = [], []
    for name, direction, side, visible in found:
        where = f"at {farads(name) * FF:g} fF with D {DIRECTION_TEXT.get(direction, direction)}, the {side} side"
        if visible is None:
            none.append(f"{where} has no window")
        else:
            shown.append(f"{where} shows only from tr = {visible * PS:.0f} ps on")
    sentences = []
    if shown:
        sentences.append("The output hides a short hang on some sides, because it stays at its level until the latch "
                         f"inside has hung for a while. {capital('; '.join(shown))}. The runs of these sides at larger "
                         "Delta T show no change at the output.")
    if none:
        sentences.append(f"{capital('; '.join(none))}. None of the runs of such a side at fit_limit or above moves "
                         "the output, so its T0 is 0.")
    return " ".join(sentences)


def capital(text):
    return text[:1].upper() + text[1:]


# tau and T0 against load

def load_section(cell, summary, drawn):
    """tau and T0 against load with the unseen load's tables and the hold loop's model."""
    found = summary["figures"]
    lines = [f"### {cell}: tau and T0 against load", ""]
    if "loads" in drawn:
        model = " The dashed black line is the tau of the hold loop's small-signal model." if "model" in summary else ""
        lines += [f"![tau and T0 against load, {cell}]({drawn['loads']})", "",
                  "Each side's tau and T0 are drawn at the characterised loads with the ln-load curves (PCHIP of "
                  "ln tau and ln T0 against ln C_L) through them. Diamonds mark the sweep at the unseen load, which "
                  f"no fit saw.{model}", ""]
    unseen = found.get("unseen")
    name = summary.get("unseen_load")
    if unseen is not None and "error" in unseen:
        lines += [f"The load curves could not be judged at {farads(name) * FF:g} fF: {plain(unseen['error'])}", ""]
    elif unseen is not None:
        lines += unseen_tables(summary, unseen) + [""]
    if "window_unseen" in found:
        lines += window_unseen_lines(summary, found["window_unseen"]) + [""]
    if "model" in found:
        lines += model_lines(summary) + [""]
    elif "model" in summary["errors"]:
        lines += [f"The hold loop's model failed: {plain(summary['errors']['model'])}", ""]
    return lines


def window_unseen_lines(summary, found):
    """Row window_unseen: the window interpolated between the characterised loads against the
    unseen load's own sweeps."""
    load = farads(summary["unseen_load"]) * FF
    if "error" in found:
        return [f"The window could not be interpolated to {load:g} fF: {plain(found['error'])}"]
    lines = [f"Row window_unseen: between the characterised loads, ln Delta T + t / tau against ln load, with tau "
             f"the hold loop model's, gives the window at {load:g} fF, held against that sweep's own fits:", "",
             "| settling time [ns] | interpolated [s] | own sweep [s] | difference [%] |", "|---|---|---|---|"]
    for row in found["at"]:
        lines.append(f"| {row['t'] * 1e9:.3f} | {row['interpolated']:.4g} | {row['own']:.4g} | {row['pct']:+.2f} |")
    return lines


def unseen_tables(summary, unseen):
    load = farads(summary["unseen_load"]) * FF
    lines = [f"At {load:g} fF the curves give each side's tau and T0, beside the sweep's own fits:", "",
             "| D / side | tau of the curves [ps] | tau of the sweep [ps] | difference [%] | T0 of the curves [ps] "
             "| T0 of the sweep [ps] | difference [%] |", "|---|---|---|---|---|---|---|"]
    for key, side in unseen["sides"].items():
        if side["t0"] == 0.0 or side["t0_sweep"] == 0.0:
            lines.append(f"| {key} | {tau_or_none(side['tau'])} | {tau_or_none(side['tau_sweep'])} | - "
                         f"| {side['t0'] * PS:.4g} | {side['t0_sweep'] * PS:.4g} | - |")
            continue
        lines.append(f"| {key} | {side['tau'] * PS:.4g} | {side['tau_sweep'] * PS:.4g} "
                     f"| {100 * (side['tau'] / side['tau_sweep'] - 1):.2f} | {side['t0'] * PS:.4g} "
                     f"| {side['t0_sweep'] * PS:.4g} | {100 * (side['t0'] / side['t0_sweep'] - 1):.1f} |")
    lines += ["", f"The tr these curves predict at the check skews of the {load:g} fF sweep, against the tr measured "
              "there (row load_predict: the worst error, as a share of the same allowance):", "",
              "| D | side | Delta T [s] | measured tr [ps] | predicted tr [ps] | error |", "|---|---|---|---|---|---|"]
    for check in unseen["checks"]:
        predicted = number(check["predicted"] * PS if "predicted" in check else None, ".4g")
        measured = f"{check['tr'] * PS:.4g}" if math.isfinite(check["tr"]) else "none"
        lines.append(f"| {check['direction']} | {check['side']} | {check['delta']:.3g} | {measured} | {predicted} "
                     f"| {share_text(check['error'])} |")
    return lines


def tau_or_none(tau):
    return "no window" if tau is None else f"{tau * PS:.4g}"


def model_lines(summary):
    found = summary["figures"]["model"]
    lines = ["The skew fits' tau (the mean over sides and directions) against the hold loop's small-signal model "
             "at the same load (row model_tau: the worst difference):", "",
             "| C_L [fF] | tau of the sweeps [ps] | tau of the model [ps] | difference [%] |", "|---|---|---|---|"]
    for name in sorted(found["by_load"], key=farads):
        entry = found["by_load"][name]
        lines.append(f"| {load_label(summary, name)} | {entry['tau_skew'] * PS:.4g} | {entry['tau_model'] * PS:.4g} "
                     f"| {entry['pct']:.2f} |")
    return lines


# Loads of a buffered latch

def moves_section(cell, summary, directions):
    """tau at the two loads and how far it moves against the spread of the fits."""
    moves = summary["figures"]["load_moves"]
    lines = [f"### {cell}: tau at its two loads", ""]
    if "taus" not in moves:
        return lines + ["The loads can't be compared, because a sweep at one of them failed, so load_moves is "
                        "unbounded.", ""]
    names = sorted(summary["loads"], key=farads)
    lines += ["| C_L [fF] | " + " | ".join(f"tau {d} [ps]" for d in directions) +
              " | tau [ps] | spread of the sides [ps] |", "|---" * (len(directions) + 3) + "|"]
    for name, tau in zip(names, moves["taus"]):
        by_direction = summary["sweeps"][name]
        spread = max(latch_study.spread(sweep) for sweep in by_direction.values())
        taus = [f"{by_direction[d]['tau'] * PS:.4g}" if d in by_direction else "failed" for d in directions]
        lines.append(f"| {load_label(summary, name)} | " + " | ".join(taus) +
                     f" | {tau * PS:.4g} | {spread * PS:.3g} |")
    low, high = (farads(name) * FF for name in names)
    limit = compare.spec_limit(f"load_moves_{compare.short(cell)}", latch_study.spec_file(cell))
    bound = "load_moves has no row." if limit is None else f"Row load_moves limits the ratio to {limit:g}."
    lines += ["", f"Between {low:g} and {high:g} fF, tau moves {moves['moved'] * PS:.3g} ps, which is "
                  f"{moves['ratio']:.3g} times the widest spread of the fits ({moves['spread'] * PS:.3g} ps). "
                  "The spread of a sweep is how far apart its two sides put tau, or the fit's worst residual "
                  f"where one side has no window. {bound}"]
    return lines + [""]


# MTBF

def mtbf_loads(summary):
    """The characterised loads an MTBF curve is drawn at: all of them up to three, else the first, middle and last."""
    names = sorted(summary["loads"], key=farads)
    return names if len(names) <= 3 else [names[0], names[len(names) // 2], names[-1]]


def static_curve(summary, name):
    if name not in summary["figures"]["per_load"]:
        raise MeasureError("a sweep at this load failed")
    return lambda fclk: mtbf.latch_at(summary, farads(name), fclk, DATA_SHARE * fclk, SETUP)


def dynamic_curve(summary, name):
    if any(key.split("/")[0] == name for key in sweep_errors(summary)):
        raise MeasureError("a sweep at this load failed")
    directions = mtbf.dynamic_at(summary, farads(name))
    return lambda fclk: mtbf.dynamic(directions, fclk, DATA_SHARE * fclk, SETUP)


def flop_curve(summary, name):
    def at(fclk):
        return mtbf.flop_from(summary, farads(name), fclk, DATA_SHARE * fclk, SETUP)

    # Evaluate it once, so that a missing fit or model is stated as the reason and not drawn as a blank curve
    try:
        at(TABLE_CLOCKS[-1])
    except OverflowError:
        pass
    return at


CURVES = {"static": static_curve, "dynamic": dynamic_curve, "flop": flop_curve}


def curves(latches):
    """(cell, label, MTBF at a clock or the reason there is none) of each latching cell at its MTBF loads, by the
    formula of its mode, then the paper's two latches with cell None."""
    found = []
    for cell, summary, _ in latches:
        if summary is None:
            continue
        for name in mtbf_loads(summary):
            label = f"{cell}, {farads(name) * FF:g} fF"
            try:
                found.append((cell, label, CURVES[summary.get("mode", "static")](summary, name)))
            except MeasureError as error:
                found.append((cell, label, str(error)))
    static = [[(PAPER_T0, PAPER_TAU)]]
    dynamic = [(PAPER_TC2 - PAPER_TC1, PAPER_A, PAPER_DYNAMIC_TAU)]
    return found + [(None, "the paper's static latch",
                     lambda fclk: mtbf.latch(static, fclk, DATA_SHARE * fclk, SETUP)),
                    (None, "the paper's dynamic latch",
                     lambda fclk: mtbf.dynamic(dynamic, fclk, DATA_SHARE * fclk, SETUP))]


def conditions():
    return f"f_D = f_CK / {1 / DATA_SHARE:g}, t_S = {SETUP * 1e9:g} ns"


def mtbf_section(latches, out):
    lines = ["## Latch MTBF", ""]
    present = [(cell, summary) for cell, summary, _ in latches if summary is not None]
    if not present:
        (out / "mtbf.png").unlink(missing_ok=True)  # a plot left from an earlier run must not stand for this one
        return lines + ["No latch has a skew study, so this report gives no MTBF.", ""]
    missing = [cell for cell, summary, _ in latches if summary is None]
    found = curves(latches)
    drawable = [(cell, label, at) for cell, label, at in found if not isinstance(at, str)]
    corners = sorted({summary["corner"] for _, summary in present})
    drawn = draw_mtbf(drawable, ", ".join(corners + [conditions()]), out / "mtbf.png")
    lines += [f"MTBF = 1 / (f_D f_CK Delta T(tr)), where Delta T(tr) is the width of the window that a resolving "
              f"time tr leaves, and tr = 1 / (2 f_CK) - t_S (Analysis of Metastable Operation in a CMOS Dynamic "
              f"D-Latch, section 5, equations 11 and 12). Here the data toggles at 1/{1 / DATA_SHARE:g} of the clock "
              f"and t_S = {SETUP * 1e9:g} ns. Each cell takes the formula of its mode:", ""]
    lines += formula_table(present) + [""]
    lines += ["Each cell is taken at up to three of its characterised loads (the first, middle and last), with "
              "each side's fit inside its swept range and its window carried past its deepest run, as `foldscan "
              "mtbf` takes them. A clock whose tr falls short of a side's shortest swept tr has no point, and a "
              "load between the characterised ones takes ln Delta T + tr / tau against ln load, tau the hold loop "
              "model's. The flop's T0 and tau_master are the means over D rising and "
              "falling of its master's fits, and tau_slave is the slave loop's small-signal model at the same "
              "load. A load where a sweep or the slave's model failed has no curve. The paper's static "
              f"latch (T0 = {PAPER_T0 * 1e9:g} ns, tau = {PAPER_TAU * 1e9:g} ns, section 5) and its dynamic latch "
              f"(TC1 = {PAPER_TC1 * 1e9:g} ns, TC2 = {PAPER_TC2 * 1e9:g} ns, A = {PAPER_A * 1e9:g} ns, "
              f"tau = {PAPER_DYNAMIC_TAU * 1e9:g} ns, section 4) are drawn in black as references for the shape "
              "of the curves.", ""]
    if missing:
        lines += [f"{', '.join(missing)} {'has' if len(missing) == 1 else 'have'} no skew study, so no curve.", ""]
    if drawn:
        lines += ["![MTBF against clock frequency](mtbf.png)", ""]
    head = " | ".join(f"MTBF at {fclk / 1e6:g} MHz [s]" for fclk in TABLE_CLOCKS)
    lines += [f"| latch and load | {head} |", "|---" * (len(TABLE_CLOCKS) + 1) + "|"]
    for _, label, at in found:
        if isinstance(at, str):
            lines.append(f"| {label} | " + " | ".join([f"none: {plain(at)}"] * len(TABLE_CLOCKS)) + " |")
            continue
        lines.append(f"| {label} | " + " | ".join(mtbf_text(at, fclk) for fclk in TABLE_CLOCKS) + " |")
    clocks = " and ".join(f"{(1 / (2 * fclk) - SETUP) * 1e9:g} ns at {fclk / 1e6:g} MHz" for fclk in TABLE_CLOCKS)
    lines += ["", f"The resolving time tr of a latch is {clocks}."]
    if any(summary.get("mode") == "flop" for _, summary in present):
        halves = " and ".join(f"{1 / (2 * fclk) * 1e9:g} ns and {(1 / (2 * fclk) - SETUP) * 1e9:g} ns at "
                              f"{fclk / 1e6:g} MHz" for fclk in TABLE_CLOCKS)
        lines[-1] += f" A flop's master resolves for T_high and its slave for T_low - t_S, {halves}."
    return lines + [""]


def formula_table(present):
    """The MTBF formula of each mode among the cells, with the cells that take it."""
    rows = {"static": ("Delta T(tr) = the sum over the window's sides of T0 exp(-tr / tau), the mean of D rising and "
                       "falling (T0 and tau window)", "section 5, equations 11 to 13"),
            "dynamic": ("Delta T(tr) = TC2 - TC1 + A exp(-tr / tau), the mean of D rising and falling, never below "
                        "TC2 - TC1 however long tr", "section 5, equations 14 and 18"),
            "flop": ("MTBF = exp(T_high / tau_master + (T_low - t_S) / tau_slave) / (T0 f_CK f_D), "
                     "T_high = T_low = 1 / (2 f_CK)", "the master resolves while CLK is high and the slave while it "
                     "is low, less the setup")}
    lines = ["| mode | cells | formula | basis |", "|---|---|---|---|"]
    for mode, (formula, source) in rows.items():
        cells = [cell for cell, summary in present if summary.get("mode", "static") == mode]
        if cells:
            lines.append(f"| {MODE_TEXT[mode]} | {', '.join(cells)} | {formula} | {source} |")
    return lines


def mtbf_text(at, fclk):
    """MTBF at a clock for a table: beyond the largest float, or the formula's reason for none."""
    try:
        value = at(fclk)
    except MeasureError as error:
        return f"none: {plain(error)}"
    except OverflowError:
        return "beyond 1e308"
    return f"{value:.3g}" if math.isfinite(value) else "beyond 1e308"
