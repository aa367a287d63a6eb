#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# model.py  the model bench: block fits, then the loop model
# ---------------------------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

# Sign-off counts this bench as one core, so numpy's BLAS gets one thread like each ngspice run.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parent.parent
# This file would shadow the model package as "model": benches/ goes to the end of the path.
sys.path[:] = [str(ROOT)] + [p for p in sys.path if Path(p or ".").resolve() != ROOT / "benches"]
sys.path += [str(ROOT / "benches"), str(ROOT / "tools")]
from loop import BenchError, Setup  # noqa: E402
from model import fit, measure, noise  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.dco import DcoModel  # noqa: E402

COLD_N = (14, 20, 22)
COLD_SEEDS = tuple(range(1, 31))   # the ring's noise draws of each cold start
RAMP_SEEDS = (11, 12, 13, 14)      # MIM mismatch samples of the band bank
JOBS = 4                           # block simulations at once outside sign-off, one thread each


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime) / 60, (children.ru_utime + children.ru_stime) / 60


def write_csv(path, header, rows):
    with open(path, "w") as stream:
        stream.write(",".join(header) + "\n")
        for row in rows:
            stream.write(",".join(f"{x:.6g}" if isinstance(x, float) else str(x) for x in row) + "\n")


def run_key(name):
    """A run's name as one CSV field: "ramp across level 0, N = 20, seed 11" -> ramp_across_level_0_N20_seed11."""
    return re.sub(r"[^A-Za-z0-9]+", "_", re.sub(r" = |(seed) ", r"\1", name)).strip("_")


def write_trace(path, trace, first=None):
    data = trace.arrays()
    first = len(trace) if first is None else first
    rows = []
    for k in range(len(trace)):
        shift = int(data["shift"][k])
        rows.append([k, (k + 1) * loop_model.T_REF * 1e6, int(data["band"][k]), int(data["fine"][k]),
                     float(data["integ"][k]), int(data["gear"][k]), shift,
                     loop_model.SHIFT_CAUSES[shift].replace(" ", "_") if shift else "", int(data["lock"][k]),
                     float(data["error_s"][k] * 1e12), float(data["freq_hz"][k] / 1e9), float(data["temp_c"][k]),
                     int(k >= first)])
    write_csv(path, ["cycle", "t_us", "band", "fine", "integ", "gear", "shift", "shift_cause", "lock",
                     "phase_error_ps", "f_ghz", "temp_c", "ramp"], rows)


# ---------------------------------------------------------------------------------------------
# time-domain runs
# ---------------------------------------------------------------------------------------------
def time_domain(dco, detector, temp_c, folder):
    """The time-domain figures, the labels of the runs the plots draw, and every gear shift."""
    traces = folder / "runs"
    traces.mkdir(parents=True, exist_ok=True)
    figures, labels, shifts = {}, {}, []

    # cold start and calibration phases, worst of N and seeds
    starts, phases = [], []
    for n in COLD_N:
        for seed in COLD_SEEDS:
            name = f"cold start, N = {n}, seed {seed}"
            cycles, trace, _, _ = loop_model.cold_start(dco, n, temp_c, detector, seed)
            write_trace(traces / f"cold_start_n{n}_seed{seed}.csv", trace)
            shifts += [dict(shift, run=name, n=n) for shift in loop_model.gear_shifts(trace, n)]
            starts.append((cycles, n, seed, trace))
            try:
                phases.append((loop_model.calibration_cycles(trace, cycles), name))
            except ValueError as error:
                print(f"model: {name}: {error}", file=sys.stderr)
                phases.append((None, name))
    figures.update(cold_start_figures(starts, folder, labels))
    figures.update(calibration_figures(phases))

    # ramps across level 0 and the worst carry, on bank samples with mismatch
    figures.update(ramp_runs(dco, detector, folder, traces, labels, shifts))

    figures.update(gear_figures(shifts))
    write_csv(folder / "gear_shifts.csv", ["run", "cycle", "change", "cause", "cause_name", "excursion_pct"],
              [[run_key(s["run"]), s["cycle"], s["change"], s["cause"],
                loop_model.SHIFT_CAUSES.get(s["cause"], "none").replace(" ", "_"),
                "" if s["excursion_pct"] is None else float(s["excursion_pct"])] for s in shifts])
    return figures, labels


def cold_start_figures(starts, folder, labels):
    """cold_start_us, the worst start; a start with no lock flag leaves it out."""
    unlocked = [(n, seed) for cycles, n, seed, _ in starts if cycles is None]
    worst = max(starts, key=lambda s: loop_model.COLD_LIMIT + 1 if s[0] is None else s[0])
    cycles, n, seed, trace = worst
    write_trace(folder / "cold_start.csv", trace)
    labels["cold"] = f"worst cold start: N = {n}, seed {seed}"
    figures = dict(cold_start_n=n, cold_start_seed=seed, cold_start_locked=int(not unlocked))
    if unlocked:
        runs = "; ".join(f"N = {n}, seed {seed}" for n, seed in unlocked)
        print(f"model: no lock flag within {loop_model.COLD_LIMIT} cycles at {runs}, so no cold_start_us",
              file=sys.stderr)
    else:
        figures["cold_start_us"] = cycles * loop_model.T_REF * 1e6
    return figures


def calibration_figures(phases):
    """Worst cycles of each calibration phase over the cold starts, and cal_cycles from reset to
    the end of the neighbour's timing; a phase some start did not measure is left out."""
    figures = {}
    for key in loop_model.CAL_PHASES + ("cal", "return"):
        missing = [name for counts, name in phases if counts is None or key not in counts]
        if missing:
            print(f"model: no {key} cycles from {', '.join(missing)}", file=sys.stderr)
            continue
        worst, name = max((counts[key], name) for counts, name in phases)
        figures["cal_cycles" if key == "cal" else f"cal_{key}_cycles"] = worst
        if key == "cal":
            print(f"model: cal_cycles {worst} from reset to the end of the neighbour's timing, {name}",
                  file=sys.stderr)
    return figures


def ramp_runs(dco, detector, folder, traces, labels, shifts):
    """The ramp figures over every plan and bank sample. A figure is printed only when every ramp
    measured it; ramp_preload_error_lsb needs every ramp to cross the levels of its plan."""
    plans = loop_model.ramp_plans(dco, detector, COLD_SEEDS[0])
    if not plans:
        print("model: no N and direction whose drift reaches a hop, so no ramp runs", file=sys.stderr)
        return {}
    figures, results, missing = {}, [], []
    if all(0 not in plan["cross"] for plan in plans):
        missing.append("no ramp's drift reaches a hop across level 0")
    worst_level = max(max(plan["cross"]) for plan in plans)
    figures["ramp_carry_level"] = worst_level
    for plan in plans:
        short = "level" + "_".join(str(level) for level in plan["cross"])
        figures.update({f"ramp_{short}_n": plan["n"], f"ramp_{short}_upward": int(plan["upward"]),
                        f"ramp_{short}_band": plan["band"], f"ramp_{short}_fine": plan["fine"]})
        cold = ("has no lock flag" if plan["cold_band"] is None
                else f"locks on band {plan['cold_band']}" if plan["cold_band"] != plan["band"] else "locks there")
        print(f"model: ramp {plan['kind']}: N = {plan['n']}, {'rising' if plan['upward'] else 'falling'}, from band "
              f"{plan['band']} fine {plan['fine']} without mismatch, where the cold start {cold}", file=sys.stderr)
        for seed in RAMP_SEEDS:
            name = f"ramp {plan['kind']}, N = {plan['n']}, seed {seed}"
            result, reason, trace, first = loop_model.ramp(dco.with_mismatch(seed), plan, detector, seed)
            write_trace(traces / f"ramp_{short}_seed{seed}.csv", trace, first)
            shifts += [dict(shift, run=name, n=plan["n"]) for shift in loop_model.gear_shifts(trace, plan["n"])]
            if result is None:
                missing.append(f"{name}: {reason}")
                continue
            results.append((result, name, trace, first))
            levels = ", ".join(str(level) for level in result["levels"]) or "none"
            print(f"model: {name}: {result['ramp_hops']} hops (levels {levels}), start band {result['start_band']} "
                  f"fine {result['start_fine']}{', moved by the override' if result['moved'] else ''}",
                  file=sys.stderr)
            if not result["landed"]:
                missing.append(f"{name} started on band {result['start_band']}, not the plan's {plan['band']}")
            if not result["ramp_hops"]:
                missing.append(f"{name} made no hop")
            for level in plan["cross"]:
                if level not in result["levels"]:
                    missing.append(f"{name} made no hop across level {level}")
    if len(results) < len(plans) * len(RAMP_SEEDS):
        for reason in missing:
            print(f"model: {reason}", file=sys.stderr)
        print("model: not every ramp ran, so no ramp figures", file=sys.stderr)
        return figures

    result, name, trace, first = max(results, key=lambda r: (r[0]["ramp_unlocks"], r[0]["ramp_phase_ps"]))
    write_trace(folder / "ramp.csv", trace, first)
    labels["ramp"] = f"worst {name}"
    figures.update(ramp_unlocks=max(r[0]["ramp_unlocks"] for r in results),
                   ramp_phase_ps=max(r[0]["ramp_phase_ps"] for r in results),
                   ramp_hops=min(r[0]["ramp_hops"] for r in results))
    write_csv(folder / "hops.csv", ["run", "cycle", "band_from", "band_to", "level", "temp_c", "preload_error_lsb"],
              [[run_key(r[1]), h["cycle"], h["band_from"], h["band_to"], h["level"],
                h["temp_c"], h["error_lsb"]] for r in results for h in r[0]["hop_list"]])
    errors = [(r[0]["preload_error_lsb"], r[1]) for r in results if r[0]["preload_error_lsb"] is not None]
    if errors:
        error, name = max(errors)
        print(f"model: worst hop preload error {error:.1f} LSB, {name}", file=sys.stderr)
    for reason in missing:
        print(f"model: {reason}", file=sys.stderr)
    if missing or len(errors) < len(results):
        print("model: no ramp_preload_error_lsb, since not every ramp crossed the levels of its plan",
              file=sys.stderr)
    else:
        figures["ramp_preload_error_lsb"] = max(errors)[0]
    return figures


def gear_figures(shifts):
    """The gear figures over every shift of every run, and the cause of the worst; with no
    measured shift gear_excursion_pct is left out, so its row fails."""
    figures = {"gear_shifts": len(shifts)}
    worst = loop_model.worst_shift(shifts)
    if worst is None:
        print("model: no gear shift in any run, so no gear excursion", file=sys.stderr)
        return figures
    into = loop_model.worst_shift([s for s in shifts if s["change"] > 0])
    figures.update(gear_excursion_pct=worst["excursion_pct"], gear_excursion_cause=worst["cause"])
    if into is not None:
        figures["gear_excursion_into_tracking_pct"] = into["excursion_pct"]
    cause = loop_model.SHIFT_CAUSES.get(worst["cause"], "none recorded")
    print(f"model: worst gear shift {worst['excursion_pct']:.4g} %, cause {worst['cause']} ({cause}), "
          f"{worst['run']} cycle {worst['cycle']}", file=sys.stderr)
    return figures


def hop_figures(hop):
    """The hop bench's worst kick at each carry level, signed (positive: the edges come late)."""
    rows = hop["levels"]
    if [row["level"] for row in rows] != list(range(fit.HOP_LEVELS)):
        raise ValueError(f"the hop bench read levels {[row['level'] for row in rows]}, not 0 to {fit.HOP_LEVELS - 1}")
    return {f"hop_kick_level{row['level']}_ps": row["kick_ps"] for row in rows}


# ---------------------------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------------------------
def command_line(corner, argv):
    """The command that made this run, as the plots name it."""
    if os.environ.get("MAKELEVEL"):
        made = f"make model CORNER={corner}"
    else:
        made = " ".join(["python3 benches/model.py"] + list(sys.argv[1:] if argv is None else argv))
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=10).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit = ""
    return f"{made} at {commit}" if commit else made


def plots(folder, out, corner, command, labels):
    out.mkdir(parents=True, exist_ok=True)
    for kind, source, name in (("noise", "phase_noise.csv", "model_phase_noise.png"),
                               ("cold", "cold_start.csv", "model_cold_start.png"),
                               ("ramp", "ramp.csv", "model_ramp.png")):
        if kind != "noise" and kind not in labels:
            print(f"model: no {name}, since no run made its trace", file=sys.stderr)
            continue
        run = f"{command}; corner {corner}" + (f"; {labels[kind]}" if kind in labels else "")
        subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), kind, str(folder / source),
                        "--run", run, "-o", str(out / name)], check=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block fits at one corner, then the loop model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plots", help="folder for the plots (make model)")
    # sign-off gives a bench run one core, so under it the block simulations run one at a time
    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=1 if signoff else int(os.environ.get("MODEL_JOBS", JOBS)),
                        help="block simulations at once, one thread each (1 under sign-off)")
    parser.add_argument("--fit-json", help="block results stored by model/fit.py (design runs only)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be from 1 to {JOBS}")
    if signoff and args.jobs != 1:
        parser.error("--jobs must be 1 under sign-off, which counts this bench as one core")
    folder = Path(args.dir or ROOT / "build" / "runs" / f"model_{args.corner}")
    figures = {}
    try:
        setup = Setup(args.corner, folder)
        temp_c = float(os.environ.get("SIGNOFF_TEMP", setup_temperature(args.corner)))

        # block simulations at the corner
        if args.fit_json:
            measured = json.loads(Path(args.fit_json).read_text())
            print(f"model: block results read from {args.fit_json}, not simulated in this run", file=sys.stderr)
        else:
            measured = fit.measure(setup, jobs=args.jobs)
            (folder / "measured.json").write_text(json.dumps(fit.plain(measured)))
        own, children = cpu_minutes()
        figures["cpu_min_blocks"] = children if not args.fit_json else measured["cpu_min"]
        figures["wall_min_blocks"] = measured["wall_min"]
        for name, seconds in sorted(measured["cpu_s"].items()):
            figures[f"cpu_min_block_{name.lower()}"] = seconds / 60

        # oscillator, noise and bandwidths
        dco = DcoModel.fit(measured["dco_points"], dac_steps=measured.get("dac_steps"),
                           source=f"model bench fit, {args.corner}, schematic", supply=setup.vdd)
        figures["dco_fit_max_pct"] = max(r["max_pct"] for r in dco.residuals.values())
        rows = fit.fit_errors(dco, measured["dco_points"])
        write_csv(folder / "fit_errors.csv", ["kind", "band", "temp_c", "measured", "fitted", "error_pct"], rows)
        kind, band, temp, _, _, error = fit.worst_fit_error(rows)
        figures.update(fit_error_pct=abs(error), fit_error_band=band, fit_error_temp_c=temp,
                       fit_error_is_overlap=int(kind == "overlap"))
        fit.check_fit(dco, measured["dco_points"])
        # the fine LSB's share of the frequency at band 16, corner temperature, from its fine span
        figures["u_ppm"] = measured["u"] * 1e6
        if "points_steps_a_cycle" in measured:
            figures["dco_points_steps_a_cycle"] = measured["points_steps_a_cycle"]
        # Where the noise analysis cannot run, the bandwidth and jitter figures are left out, so
        # their rows fail as not measured. The runs in time need only the ring's spectrum (the
        # ISF and the noise table), which every run draws its own seeded noise from.
        try:
            analysis = noise.analyse(measured, dco, temp_c, folder=folder)
            for name in ("bw_acq_mhz", "bw_track_mhz", "rj_ps", "sigma_det_ps"):
                figures[name] = analysis[name]
            figures["bandwidth_solved"] = int(analysis["sigma_solved_acq"] and analysis["sigma_solved_track"])
            for short in ("acq", "track"):
                if not analysis[f"sigma_solved_{short}"]:
                    print(f"model: no self-consistent detector jitter in the {short} gear; its bandwidth is "
                          f"linearised at the sign loop's {analysis[f'sigma_det_{short}_sign_loop_ps']:.1f} ps",
                          file=sys.stderr)
        except noise.NoiseError as error:
            print(f"model: no bandwidth or jitter figures: {error}", file=sys.stderr)
            figures["bandwidth_solved"] = 0
        figures.update({f"pn_{name}_dbc": value for name, value in noise.l_by_group(measured).items()})
        ring = noise.RingNoise(measured)
        figures["pn_total_dbc"] = ring.l_dbc(1e6)
        figures["ring_step_ps"] = ring.step_rms(loop_model.COLD_LIMIT + loop_model.AFTER_LOCK + 1) * 1e12
        own_noise, children_noise = cpu_minutes()
        figures["cpu_min_analysis"] = own_noise - own + children_noise - children

        # the loop in time; the detector bench's flip point is reference minus divided edge,
        # the plant's is divided minus reference edge, so its sign turns
        detector = loop_model.Detector(sigma_ps=noise.detector_input_sigma(measured)[0] * 1e12,
                                       offset_ps=-measured["offset_ps"],
                                       window_ps=measured["window_ps"], kick_ps=measured["kick_ps"], ring=ring,
                                       t_cq_ps=measured["restart"]["t_cq_s"] * 1e12,
                                       t_ckdiv_ps=measured["restart"]["t_ckdiv_s"] * 1e12)
        figures.update(detector_offset_ps=detector.offset_ps, detector_sigma_ps=detector.sigma_ps,
                       hop_kick_ps=detector.kick_ps, restart_t_cq_ps=detector.t_cq_ps,
                       restart_t_ckdiv_ps=detector.t_ckdiv_ps)
        figures.update(hop_figures(measured["hop"]))
        found, labels = time_domain(dco, detector, temp_c, folder)
        figures.update(found)
        own_end, _ = cpu_minutes()
        figures["cpu_min_loop"] = own_end - own_noise
    except KeyError as error:
        print(f"model: the block results lack {error}", file=sys.stderr)
        return failed(figures)
    except (BenchError, fit.FitError, noise.NoiseError, measure.MeasureError, RuntimeError, ValueError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return failed(figures)
    own, children = cpu_minutes()
    figures["cpu_min"] = own + children
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plots:
        plots(folder, Path(args.plots), args.corner, command_line(args.corner, argv), labels)
    return 0


def failed(figures):
    """The figures found before a failure, on stderr so that no row reads them."""
    for name, value in figures.items():
        print(f"model: before the failure, {name} = {value:.6g}", file=sys.stderr)
    return 1


def setup_temperature(corner):
    import header
    return header.corners()[corner]["temp"]


if __name__ == "__main__":
    sys.exit(main())
