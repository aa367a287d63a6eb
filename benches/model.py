#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# model.py  the model bench: block fits, then the loop model
# ---------------------------------------------------------------------------------------------
import argparse
import json
import os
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
COLD_SEEDS = (1, 2, 3)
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


def write_trace(path, trace, first=0):
    data = trace.arrays()
    rows = []
    for k in range(len(trace)):
        rows.append([k, (k + 1) * loop_model.T_REF * 1e6, int(data["band"][k]), int(data["fine"][k]),
                     int(data["gear"][k]), int(data["lock"][k]), float(data["error_s"][k] * 1e12),
                     float(data["freq_hz"][k] / 1e9), float(data["temp_c"][k]), int(k >= first)])
    write_csv(path, ["cycle", "t_us", "band", "fine", "gear", "lock", "phase_error_ps", "f_ghz", "temp_c", "ramp"],
              rows)


# ---------------------------------------------------------------------------------------------
# time-domain runs
# ---------------------------------------------------------------------------------------------
def time_domain(dco, detector, temp_c, folder):
    figures, worst = {}, None
    excursion, shifts, into_tracking = 0.0, 0, 0.0

    # cold start, worst of N and seeds
    for n in COLD_N:
        for seed in COLD_SEEDS:
            cycles, trace, _, _ = loop_model.cold_start(dco, n, temp_c, detector, seed)
            if worst is None or cycles > worst[0]:
                worst = (cycles, n, seed, trace)
            found, count = loop_model.gear_excursions(trace, n)
            excursion, shifts = max(excursion, found), shifts + count
            into_tracking = max(into_tracking, loop_model.gear_excursions(trace, n, direction=1)[0])
    cycles, n, seed, trace = worst
    write_trace(folder / "cold_start.csv", trace)
    figures.update(cold_start_us=cycles * loop_model.T_REF * 1e6, cold_start_n=n, cold_start_seed=seed,
                   cold_start_locked=int(cycles < loop_model.COLD_LIMIT))

    # ramp across a carry, on bank samples with mismatch
    plan = loop_model.ramp_plan(dco, detector, COLD_SEEDS[0])
    if plan is None:
        # no N locks at either end of the range, so no ramp can start: the loss of lock, half a
        # period of phase and no hop stand for it
        figures.update(ramp_unlocks=1, ramp_phase_ps=loop_model.T_REF / 2 * 1e12, ramp_hops=0, ramp_n=0)
        return gear_figures(figures, excursion, shifts, into_tracking)
    figures.update(ramp_n=plan["n"], ramp_upward=int(plan["upward"]), ramp_start_band=plan["band"],
                   ramp_start_fine=plan["fine"], ramp_carry_level=plan["carry_level"])
    results = []
    for seed in RAMP_SEEDS:
        sample = dco.with_mismatch(seed)
        result, trace, first = loop_model.ramp(sample, plan["n"], plan["upward"], detector, seed)
        results.append((result, seed, trace, first))
        found, count = loop_model.gear_excursions(trace, plan["n"])
        excursion, shifts = max(excursion, found), shifts + count
        into_tracking = max(into_tracking, loop_model.gear_excursions(trace, plan["n"], direction=1)[0])
    worst_ramp = max(results, key=lambda r: (r[0]["ramp_unlocks"], r[0]["ramp_phase_ps"]))
    write_trace(folder / "ramp.csv", worst_ramp[2], worst_ramp[3])
    figures.update(ramp_unlocks=max(r[0]["ramp_unlocks"] for r in results),
                   ramp_phase_ps=max(r[0]["ramp_phase_ps"] for r in results),
                   ramp_hops=min(r[0]["ramp_hops"] for r in results),
                   ramp_preload_error_lsb=max(r[0].get("ramp_preload_error_lsb", 0.0) for r in results),
                   ramp_worst_seed=worst_ramp[1])
    return gear_figures(figures, excursion, shifts, into_tracking)


def gear_figures(figures, excursion, shifts, into_tracking):
    """The gear figures; with no shift in any run gear_excursion_pct is left out, so its row fails."""
    figures["gear_shifts"] = shifts
    if shifts:
        figures.update(gear_excursion_pct=excursion, gear_excursion_into_tracking_pct=into_tracking)
    else:
        print("model: no gear shift in any run, so no gear excursion", file=sys.stderr)
    return figures


# ---------------------------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------------------------
def plots(folder, out, corner):
    out.mkdir(parents=True, exist_ok=True)
    for kind, source, name in (("noise", "phase_noise.csv", "model_phase_noise.png"),
                               ("cold", "cold_start.csv", "model_cold_start.png"),
                               ("ramp", "ramp.csv", "model_ramp.png")):
        subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), kind, str(folder / source),
                        "--run", f"make model CORNER={corner}", "-o", str(out / name)], check=True)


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
                                       window_ps=measured["window_ps"], kick_ps=measured["kick_ps"], ring=ring)
        figures.update(detector_offset_ps=detector.offset_ps, detector_sigma_ps=detector.sigma_ps,
                       hop_kick_ps=detector.kick_ps)
        figures.update(time_domain(dco, detector, temp_c, folder))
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
        plots(folder, Path(args.plots), args.corner)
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
