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

from bomsen import batch, characterise, noise, schematic
from bomsen.kits import ROOT, BomsenError, corner_header

KIT = "sky130"
CORNER = "tt"
BENCHES = ["op", "ac", "noise", "psrr"]
COST_BENCHES = ["op", "ac", "noise", "psrr", "startup"]
VARIED = ["M1.W", "M2.W", "M1.mult", "M2.mult", "R2.mult", "C1.MF", "C2.MF", "gm.MA.W"]
SPREAD = 0.3                  # either way of the drawn value
SEED = 130
CANDIDATES = 64
COST_CANDIDATES = 16
RELATIVE = 1e-4
ABSOLUTE = 1e-6               # floor for figures near zero
GOAL = 10                     # batch over runner, evaluations per second
MARGIN_S = 0.1                # batch time per candidate over the analysis alone
REPEATS = 5                   # runs of each deck for the analysis time
WORKDIR = ROOT / "build" / "benchmark"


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
def runner_deck(bench, workdir):
    text, _, _ = batch.parameterise(batch.deck_source(KIT, bench, {}, workdir), schematic.instances())
    deck = characterise.wrap_deck(text, corner_header(KIT, CORNER))
    # SpiceEditor (spicelib 1.6.4) cannot write back an element whose name begins in
    # lower case (vdd, xdut), so every element line is given a capital first letter.
    # ngspice reads names without regard to case.
    deck = re.sub(r"^[a-z]", lambda match: match.group(0).upper(), deck, flags=re.M)
    return deck, batch.bench_body(text)


def single_control(body, figures, outputs):
    lines = ["set num_threads=1"]
    lines += [line.replace(noise.SPECTRUM_FILE, f"{outputs}/{noise.SPECTRUM_FILE}") for line in body]
    lines += [f'echo "{batch.MARK} plot $curplot"', f"write {outputs}/figures.raw {' '.join(figures)}"]
    return lines


def run_runner(candidates, processes, workdir):
    (workdir / "decks").mkdir(parents=True, exist_ok=True)
    runner = SimRunner(simulator=batch.Ngspice, parallel_sims=processes, timeout=math.inf,
                       output_folder=workdir / "decks", cwd=workdir)
    runs = []
    for bench in BENCHES:
        deck, body = runner_deck(bench, workdir)
        for number, candidate in enumerate(candidates, start=1):
            outputs = workdir / f"{bench}_{number}"
            outputs.mkdir(parents=True)
            # SpiceEditor cannot add a control block (spicelib 1.6.4 leaves it empty), so the
            # block goes into the source deck and the editor only sets the parameters.
            source = outputs / "source.spice"
            source.write_text(characterise.replace_control(
                deck, single_control(body, characterise.FIGURES[bench], outputs)))
            editor = SpiceEditor(str(source))
            editor.set_parameters(**{batch.parameter(size): f"{value:.9g}" for size, value in candidate.items()})
            task = runner.run(editor, run_filename=f"{bench}_{number}.spice", exe_log=True)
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
            if ours.sizes != candidate:
                problems.append(f"{where}: the batch clamped the sizes to {ours.sizes}")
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
    start = time.perf_counter()
    outcomes = batch.run(KIT, bench, [CORNER], candidates, workdir / "batch", 1)[CORNER]
    per_candidate = (time.perf_counter() - start) / len(candidates)
    failed = [f"candidate {number}: {result.error}" for number, result in enumerate(outcomes, start=1)
              if result.failed]
    if failed:
        raise BenchmarkError(f"{bench} batch run failed: " + "; ".join(failed))
    return per_candidate


def timed_deck(text, rundir, label):
    start = time.perf_counter()
    log = characterise.run_deck(text, rundir, label)
    return time.perf_counter() - start, log


def analysis_time(bench, workdir):
    """Wall time of the bench's analysis alone and of loading its deck."""
    deck = characterise.bench_deck(KIT, bench, CORNER)
    # Without quit, ngspice -b exits with an error when the control block ran no analysis.
    loading = characterise.replace_control(deck, ["set num_threads=1", "quit"])

    # A single load varies by a few tenths of a second, more than most analyses take.
    # The two runs therefore alternate, so that other work on the machine slows both
    # alike, and the fastest of each is kept.
    full_times, load_times = [], []
    for _ in range(REPEATS):
        full_s, log = timed_deck(deck, workdir / "analysis", f"{bench} at {CORNER}")
        characterise.parse_figures(log, characterise.FIGURES[bench])
        load_s, _ = timed_deck(loading, workdir / "load", f"{bench} at {CORNER}, loading only")
        full_times.append(full_s)
        load_times.append(load_s)
    return min(full_times) - min(load_times), min(load_times)


# REPORT
def main():
    sys.stdout.reconfigure(line_buffering=True)
    cores = os.cpu_count()
    processes = min(cores or 1, 4)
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
        runner_results = run_runner(candidates, processes, WORKDIR / "runner")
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
        print(f"cost per candidate, one ngspice process at a time, {COST_CANDIDATES} candidates at {CORNER}")
        print(f"  batch: wall time of one batch.run over {COST_CANDIDATES} candidates with jobs=1, "
              f"divided by {COST_CANDIDATES}")
        print("  analysis: wall time of one ngspice run of the bench deck, less that of one run that loads")
        print(f"  the same deck and runs no analysis (set num_threads=1, quit), each the fastest of {REPEATS},")
        print("  the two runs taken in turn; load is the latter")
        print(f"{'bench':<10}{'batch (s)':>11}{'analysis (s)':>14}{'load (s)':>10}{'limit (s)':>11}  within")
        for bench in COST_BENCHES:
            workdir = WORKDIR / "cost" / bench
            per_candidate = batch_time(bench, candidates[:COST_CANDIDATES], workdir)
            analysis, load = analysis_time(bench, workdir)
            limit = analysis + MARGIN_S
            verdict = "met" if per_candidate <= limit else "missed"
            print(f"{bench:<10}{per_candidate:>11.3f}{analysis:>14.3f}{load:>10.2f}{limit:>11.3f}  {verdict}")
    except BomsenError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
