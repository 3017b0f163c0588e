"""Speed of the batch against one ngspice process per candidate, on the read stage."""

import math
import os
import random
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from spicelib import SimRunner, SpiceEditor

from bomsen import batch, characterise, optimise, schematic
from bomsen.kits import CLEARANCE_UM, ROOT, BomsenError, corner_header, write_spiceinit

KIT = "sky130"
CORNER = "tt"
BENCHES = ["op", "ac", "noise", "psrr"]
COST_BENCHES = ["op", "ac", "noise", "psrr", "startup"]
VARIED = ["M1.W", "M2.W", "M1.mult", "M2.mult", "R2.mult", "C1.MF", "C2.MF", "gm.MA.W"]
SPREAD = 0.3                  # either way of the drawn value
SEED = 130
CANDIDATES = 64
COST_COUNTS = (4, 64)         # two batch sizes; their difference gives the time per candidate
BATCH_REPEATS = 2
RELATIVE = 1e-4
ABSOLUTE = 1e-6               # floor for figures near zero
GOAL = 10                     # batch over runner, evaluations per second
MARGIN_S = 0.1                # batch time per candidate over the analysis alone
REPEATS = 3                   # runs of each deck for the analysis time
WORKDIR = ROOT / "build" / "benchmark"
MET = "met every row at the search's corners"
SEARCH_BUDGET = optimise.BUDGET   # candidates of each sampler, the start point included


class BenchmarkError(BomsenError):
    pass


# CANDIDATES
def draw_candidates(count):
    drawn = schematic.read_sizes()
    generator = random.Random(SEED)
    candidates = []
    for _ in range(count):
        candidate = {}
        for size in VARIED:
            value = drawn[size] * generator.uniform(1 - SPREAD, 1 + SPREAD)
            whole = size.rsplit(".", 1)[1] in batch.COUNTS
            candidate[size] = max(1, round(value)) if whole else round(value, 2)
        candidates.append(candidate)
    return candidates


# BATCH
def run_batch(candidates, processes, workdir):
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = {bench: pool.submit(batch.run, KIT, bench, [CORNER], candidates, workdir / bench, 1)
                   for bench in BENCHES}
        return {bench: future.result()[CORNER] for bench, future in futures.items()}


# RUNNER
def runner_deck(bench, workdir, keep):
    """The bench with the sizes in keep as parameters, without its models, and the bench's
    control lines."""
    text, _, _ = batch.parameterise(batch.deck_source(KIT, bench, {}, workdir), schematic.instances(), keep=keep)
    # SpiceEditor (spicelib 1.6.4) cannot write back an element whose name begins in
    # lower case (vdd, xdut), so every element line is given a capital first letter.
    # ngspice reads names without regard to case.
    deck = re.sub(r"^[a-z]", lambda match: match.group(0).upper(), text, flags=re.M)
    return deck, batch.bench_body(text)


def run_runner(candidates, processes, workdir):
    (workdir / "decks").mkdir(parents=True, exist_ok=True)
    write_spiceinit(KIT, workdir)              # ngspice runs in workdir
    runner = SimRunner(simulator=batch.Ngspice, parallel_sims=processes, timeout=math.inf,
                       output_folder=workdir / "decks", cwd=workdir)
    header = corner_header(KIT, CORNER)
    runs = []
    for bench in BENCHES:
        # The same sizes are parameters as in the batch's deck
        deck, body = runner_deck(bench, workdir, {size for candidate in candidates for size in candidate})
        for number, candidate in enumerate(candidates, start=1):
            outputs = workdir / f"{bench}_{number}"
            outputs.mkdir(parents=True)
            # SpiceEditor cannot add a control block (spicelib 1.6.4 leaves it empty), so the
            # block goes into the source deck and the editor only sets the parameters.
            source = outputs / "source.spice"
            source.write_text(characterise.replace_control(
                deck, ["set num_threads=1", *batch.candidate_lines(body, characterise.FIGURES[bench], outputs)]))
            editor = SpiceEditor(str(source))
            editor.set_parameters(**{batch.parameter(size): f"{value:.9g}" for size, value in candidate.items()})
            # SpiceEditor reads every included file and fails on the kit's model files, so
            # the models go in after the parameters are set.
            edited = outputs / "edited.spice"
            editor.save_netlist(edited)
            run_deck = outputs / "run.spice"
            run_deck.write_text(characterise.wrap_deck(edited.read_text(), header))
            task = runner.run(run_deck, run_filename=f"{bench}_{number}.spice", exe_log=True)
            runs.append((bench, task, outputs))
    runner.wait_completion()

    results = {bench: [] for bench in BENCHES}
    for bench, task, outputs in runs:
        results[bench].append(read_run(bench, task, outputs))
    return results


def read_run(bench, task, outputs):
    if task is None or task.log_file is None or not task.log_file.is_file():
        return batch.Outcome(error=f"ngspice wrote no log for {outputs.name}")
    section = task.log_file.read_text(errors="replace").splitlines()
    result = batch.outcome(section, outputs, characterise.FIGURES[bench], bench)
    if task.retcode != 0 and not result.failed:
        return batch.Outcome(error=f"ngspice exited with {task.retcode}, see {task.log_file}")
    return result


# COMPARISON
def agree(first, second):
    return abs(first - second) <= max(RELATIVE * max(abs(first), abs(second)), ABSOLUTE)


def compare(candidates, batch_results, runner_results):
    problems = []
    for bench in BENCHES:
        for number, candidate in enumerate(candidates, start=1):
            where = f"{bench} candidate {number}"
            ours, theirs = batch_results[bench][number - 1], runner_results[bench][number - 1]
            if ours.failed:
                problems.append(f"{where}: batch run failed: {ours.error}")
            if theirs.failed:
                problems.append(f"{where}: runner run failed: {theirs.error}")
            if ours.failed or theirs.failed:
                continue
            moved = [size for size, value in candidate.items()
                     if abs(ours.sizes.get(size, math.inf) - value) > CLEARANCE_UM + 1e-9]
            if moved:
                problems.append(f"{where}: the batch clamped {', '.join(moved)} to {ours.sizes}")
            for figure in sorted(set(ours.figures) | set(theirs.figures)):
                if figure not in theirs.figures:
                    problems.append(f"{where}: {figure} missing from the runner")
                elif figure not in ours.figures:
                    problems.append(f"{where}: {figure} missing from the batch")
                elif not agree(ours.figures[figure], theirs.figures[figure]):
                    problems.append(f"{where}: {figure} is {ours.figures[figure]:.7g} by the batch "
                                    f"and {theirs.figures[figure]:.7g} by the runner")
    return problems


# COST PER CANDIDATE
def batch_time(bench, candidates, workdir):
    """Wall time of one batch.run with jobs=1 over the candidates."""
    start = time.perf_counter()
    outcomes = batch.run(KIT, bench, [CORNER], candidates, workdir, 1)[CORNER]
    elapsed = time.perf_counter() - start
    failed = [f"candidate {number}: {result.error}" for number, result in enumerate(outcomes, start=1)
              if result.failed]
    if failed:
        raise BenchmarkError(f"{bench} batch run failed: " + "; ".join(failed))
    return elapsed


def marginal_cost(bench, candidates, workdir):
    """The batch's time per further candidate and the time it pays once, from two batch sizes."""
    times = {}
    for count in COST_COUNTS:
        times[count] = min(batch_time(bench, candidates[:count], workdir / f"batch_{count}_{repeat}")
                           for repeat in range(BATCH_REPEATS))
    few, many = COST_COUNTS
    per_candidate = (times[many] - times[few]) / (many - few)
    return per_candidate, times[few] - few * per_candidate


def read_stamps(path, count):
    try:
        stamps = [float(line) for line in path.read_text().split()]
    except (OSError, ValueError) as error:
        raise BenchmarkError(f"time stamps in {path} not readable: {error}") from None
    if len(stamps) != count:
        raise BenchmarkError(f"{path} holds {len(stamps)} time stamps, not {count}")
    if stamps != sorted(stamps):
        raise BenchmarkError(f"the time stamps in {path} run backwards")
    return stamps


def analysis_time(bench, workdir):
    """Wall time of the bench's control block alone, inside one ngspice process.

    ngspice's shell command writes the clock into a file just before and just after the
    block, so the model load, which varies by a few tenths of a second, is left out."""
    workdir.mkdir(parents=True, exist_ok=True)
    stamp = workdir / "stamp.sh"
    # The format stays in the script: ngspice's control lines do not pass % through.
    stamp.write_text('#!/bin/sh\ndate +%s.%N >> "$1"\n')
    stamp.chmod(0o755)
    deck = characterise.bench_deck(KIT, bench, CORNER)
    body = batch.bench_body(deck)
    times = []
    for repeat in range(REPEATS):
        rundir = workdir / f"analysis_{repeat}"
        stamps = rundir / "stamps"
        rundir.mkdir(parents=True, exist_ok=True)
        stamps.unlink(missing_ok=True)
        control = ["set num_threads=1", f"shell {stamp} {stamps}", *body, f"shell {stamp} {stamps}"]
        log = characterise.run_deck(characterise.replace_control(deck, control), rundir,
                                    f"{bench} at {CORNER}", KIT)
        characterise.parse_figures(log, characterise.FIGURES[bench])
        first, last = read_stamps(stamps, 2)
        times.append(last - first)
    return min(times)


# SAMPLERS
def least_noise(records):
    """The feasible candidates' worst-corner noise, least so far, after each candidate."""
    least, history = math.inf, []
    for record in records:
        if record.feasible:
            least = min(least, record.objective)
        history.append(least)
    return history


def sampler_comparison(jobs):
    """TPE against random sampling at one seed and count: the least worst-corner noise of a
    feasible candidate that each reached, with and without the start point that both share,
    and the candidates TPE took to reach random's least."""
    results = {}
    for sampler in ("tpe", "random"):
        settings = optimise.Settings(kit=KIT, budget=SEARCH_BUDGET, seed=SEED, sampler=sampler, jobs=jobs,
                                     workdir=WORKDIR / f"search_{sampler}")
        start = time.perf_counter()
        result = optimise.search(settings)
        results[sampler] = (result, time.perf_counter() - start)
    lines = [f"{'sampler':<8}{'candidates':>12}{'screened':>10}{'feasible':>10}{'least noise (uV)':>18}"
             f"{'without start':>15}{'best score':>12}{'wall (s)':>10}"]
    for sampler, (result, seconds) in results.items():
        found = optimise.counts(result)
        history = least_noise(result.records)
        own = least_noise(result.records[1:])[-1]
        score = f"{result.winner.score:.3f}" if result.winner else "none"
        lines.append(f"{sampler:<8}{found['asked']:>12}{found['rejected by the equations']:>10}{found[MET]:>10}"
                     f"{history[-1]:>18.3f}{own:>15.3f}{score:>12}{seconds:>10.0f}")
    for label, records in (("", lambda result: result.records), (" without the start point",
                                                                 lambda result: result.records[1:])):
        target = least_noise(records(results["random"][0]))[-1]
        tpe = least_noise(records(results["tpe"][0]))
        reached = next((number for number, least in enumerate(tpe, start=1) if least <= target), None)
        if math.isinf(target):
            lines.append(f"random found no feasible candidate{label}")
        elif reached is None:
            lines.append(f"TPE did not reach random's {target:.3f} uV{label} within {len(tpe)} candidates")
        else:
            lines.append(f"TPE reached random's {target:.3f} uV{label} after {reached} of {len(tpe)} candidates")
    return lines


# REPORT
def main():
    sys.stdout.reconfigure(line_buffering=True)
    cores = len(os.sched_getaffinity(0))
    processes = min(cores, 4)
    shutil.rmtree(WORKDIR, ignore_errors=True)

    try:
        candidates = draw_candidates(CANDIDATES)
        evaluations = len(candidates) * len(BENCHES)
        print(f"cores {cores}, ngspice processes at once P = {processes}, one thread each, "
              f"load average {os.getloadavg()[0]:.1f} at the start")
        print(f"{len(candidates)} candidates at {CORNER} x {len(BENCHES)} benches ({', '.join(BENCHES)}) "
              f"= {evaluations} evaluations, seed {SEED}")

        start = time.perf_counter()
        batch_results = run_batch(candidates, processes, WORKDIR / "batch")
        batch_s = time.perf_counter() - start
        start = time.perf_counter()
        # The runner takes the sizes as the batch simulated them, after the clamp
        simulated = [result.sizes or candidate for result, candidate in zip(batch_results[BENCHES[0]], candidates)]
        runner_results = run_runner(simulated, processes, WORKDIR / "runner")
        runner_s = time.perf_counter() - start

        ratio = runner_s / batch_s
        print()
        print(f"{'way':<8}{'ngspice runs':>14}{'wall (s)':>12}{'evaluations/s':>16}")
        print(f"{'batch':<8}{len(BENCHES):>14}{batch_s:>12.1f}{evaluations / batch_s:>16.2f}")
        print(f"{'runner':<8}{evaluations:>14}{runner_s:>12.1f}{evaluations / runner_s:>16.2f}")
        print(f"batch over runner: {ratio:.1f} (goal {GOAL}: {'met' if ratio >= GOAL else 'missed'})")
        print("batch: one batch.run per bench with jobs=1, P benches at once")
        print("runner: spicelib SimRunner, one ngspice run per bench deck and candidate, P at once")

        problems = compare(candidates, batch_results, runner_results)
        if problems:
            for problem in problems:
                print(f"benchmark: {problem}", file=sys.stderr)
            print(f"benchmark: {len(problems)} problems, see above", file=sys.stderr)
            return 1
        print(f"figures agree for all {evaluations} evaluations (relative {RELATIVE:g}, absolute floor {ABSOLUTE:g})")

        print()
        few, many = COST_COUNTS
        print(f"cost per candidate at {CORNER}, one ngspice process at a time")
        print(f"  batch: extra wall time per candidate of one batch.run with jobs=1 over {many} candidates")
        print(f"  against one over the first {few}, each the faster of {BATCH_REPEATS} runs; once: the rest of")
        print(f"  the {few}-candidate run, which holds the model load")
        print("  analysis: wall time of the bench's control block alone in one ngspice run, between two")
        print(f"  clock stamps written by ngspice's shell command, the fastest of {REPEATS}")
        print(f"{'bench':<10}{'batch (s)':>11}{'once (s)':>10}{'analysis (s)':>14}{'limit (s)':>11}  within")
        for bench in COST_BENCHES:
            workdir = WORKDIR / "cost" / bench
            per_candidate, once = marginal_cost(bench, candidates, workdir)
            analysis = analysis_time(bench, workdir)
            limit = analysis + MARGIN_S
            verdict = "met" if per_candidate <= limit else "missed"
            print(f"{bench:<10}{per_candidate:>11.3f}{once:>10.2f}{analysis:>14.3f}{limit:>11.3f}  {verdict}")

        print()
        print(f"sampler comparison: bomsen size at {', '.join(optimise.CORNERS)}, seed {SEED}, "
              f"{SEARCH_BUDGET} candidates each, {cores} ngspice processes at most")
        for line in sampler_comparison(cores):
            print(line)
    except BomsenError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
