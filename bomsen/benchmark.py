"""Speed of the batch against one ngspice process per candidate, on the read stage."""

import math
import os
import random
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from spicelib import SimRunner, SpiceEditor

from bomsen import batch, characterise, crosscheck, optimise, schematic
from bomsen.kits import CLEARANCE_UM, ROOT, BomsenError, corner_header, size_ranges, write_spiceinit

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

# SG13G2 FIRST CUT
SG13G2 = "sg13g2"
SG13G2_DECK = ROOT / "tests" / "fixtures" / "sg13g2_first_cut.sp"
SG13G2_WIDTHS = ("w1", "w2")
SG13G2_BENCHES = ["op", "ac", "noise"]
SG13G2_VARIED = ["w2", "m2", "w1", "m1", "r2", "c1", "c2"]    # the deck's own .param names
SG13G2_COUNTS = ("m1", "m2")
SG13G2_DIGITS = 4             # significant digits of a drawn value
# The ac bench keeps the control block that flat_benches gives it
SG13G2_BODIES = {
    "op": ["op", "let isensor_ma = i(vsig)*1e3", "let d2_mv = v(d2)*1e3",
           'echo "isensor_ma = $&isensor_ma"', 'echo "d2_mv = $&d2_mv"'],
    "noise": ["noise v(outn,outp) vsig dec 50 1e6 100e6", "setplot noise2",
              "let input_uv = inoise_total*1e6", 'echo "input_uv = $&input_uv"'],
}
SG13G2_FIGURES = {"op": ["isensor_ma", "d2_mv"], "ac": characterise.FIGURES["ac"], "noise": ["input_uv"]}


class BenchmarkError(BomsenError):
    pass


# CANDIDATES
def draw(drawn, names, count, rounded):
    """Candidates with each named value drawn within SPREAD of the drawn one, by the seed."""
    generator = random.Random(SEED)
    return [{name: rounded(name, drawn[name] * generator.uniform(1 - SPREAD, 1 + SPREAD)) for name in names}
            for _ in range(count)]


def draw_candidates(count):
    def rounded(size, value):
        return max(1, round(value)) if size.rsplit(".", 1)[1] in batch.COUNTS else round(value, 2)

    return draw(schematic.read_sizes(), VARIED, count, rounded)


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


def compare(candidates, batch_results, runner_results, benches=None):
    problems = []
    for bench in benches or BENCHES:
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
def sky130_batch(bench, candidates, workdir):
    return batch.run(KIT, bench, [CORNER], candidates, workdir, 1)[CORNER]


def timed(call, *args):
    start = time.perf_counter()
    result = call(*args)
    return result, time.perf_counter() - start


def batch_time(label, run, candidates, workdir):
    """Wall time of one batch process, run(candidates, workdir), over the candidates."""
    outcomes, elapsed = timed(run, candidates, workdir)
    failed = [f"candidate {number}: {result.error}" for number, result in enumerate(outcomes, start=1)
              if result.failed]
    if failed:
        raise BenchmarkError(f"{label} batch run failed: " + "; ".join(failed))
    return elapsed


def marginal_cost(label, run, candidates, workdir):
    """The batch's time per further candidate and the time it pays once, from two batch sizes."""
    times = {}
    for count in COST_COUNTS:
        times[count] = min(batch_time(label, run, candidates[:count], workdir / f"batch_{count}_{repeat}")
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


def stamped_time(kit, label, deck, body, figures, rundir, stamp):
    """Wall time of the control lines in body, between two clock stamps of one ngspice run."""
    stamps = rundir / "stamps"
    rundir.mkdir(parents=True, exist_ok=True)
    stamps.unlink(missing_ok=True)
    control = ["set num_threads=1", f"shell {stamp} {stamps}", *body, f"shell {stamp} {stamps}"]
    log = characterise.run_deck(characterise.replace_control(deck, control), rundir, label, kit)
    characterise.parse_figures(log, figures)
    first, last = read_stamps(stamps, 2)
    return last - first


def analysis_time(kit, label, deck, body, figures, workdir):
    """Wall time of a bench's control block alone, inside one ngspice process.

    ngspice's shell command writes the clock into a file just before and just after the
    block, so the model load, which varies by a few tenths of a second, is left out."""
    workdir.mkdir(parents=True, exist_ok=True)
    stamp = workdir / "stamp.sh"
    # The format stays in the script: ngspice's control lines do not pass % through.
    stamp.write_text('#!/bin/sh\ndate +%s.%N >> "$1"\n')
    stamp.chmod(0o755)
    return min(stamped_time(kit, label, deck, body, figures, workdir / f"analysis_{repeat}", stamp)
               for repeat in range(REPEATS))


def sky130_analysis_time(bench, workdir):
    deck = characterise.bench_deck(KIT, bench, CORNER)
    return analysis_time(KIT, f"{bench} at {CORNER}", deck, batch.bench_body(deck), characterise.FIGURES[bench],
                         workdir)


def within(per_candidate, analysis):
    return per_candidate <= analysis + MARGIN_S


def cost_heading():
    return f"{'bench':<10}{'batch (s)':>11}{'once (s)':>10}{'analysis (s)':>14}{'limit (s)':>11}  within"


def cost_row(bench, per_candidate, once, analysis):
    verdict = "met" if within(per_candidate, analysis) else "missed"
    return f"{bench:<10}{per_candidate:>11.3f}{once:>10.2f}{analysis:>14.3f}{analysis + MARGIN_S:>11.3f}  {verdict}"


def ways_table(runs, evaluations, batch_s, runner_s):
    return [f"{'way':<8}{'ngspice runs':>14}{'wall (s)':>12}{'evaluations/s':>16}",
            f"{'batch':<8}{runs:>14}{batch_s:>12.1f}{evaluations / batch_s:>16.2f}",
            f"{'runner':<8}{evaluations:>14}{runner_s:>12.1f}{evaluations / runner_s:>16.2f}"]


# SG13G2 CANDIDATES
def is_param(line):
    words = line.split()
    return bool(words) and words[0].lower() == ".param"


def sg13g2_values(path):
    """The deck's own values of the varied parameters, from its .param lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchmarkError(f"SG13G2 deck {path} not readable: {error}") from None
    values = {}
    for line in text.splitlines():
        if not is_param(line):
            continue
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            if name not in SG13G2_VARIED:
                continue
            if name in values:
                raise BenchmarkError(f"{path} sets {name} twice")
            try:
                values[name] = batch.spice_number(value)
            except BomsenError as error:
                raise BenchmarkError(f"{path}: {name}: {error}") from None
            if not values[name] > 0:
                raise BenchmarkError(f"{path}: {name} = {value} must be above zero")
    missing = [name for name in SG13G2_VARIED if name not in values]
    if missing:
        raise BenchmarkError(f"{path} has no .param {', '.join(missing)}")
    return values


def draw_sg13g2_candidates(drawn, count):
    # The first cut's widths sit at the top of the kit's W per finger, so a draw above it is
    # taken back to it
    widest = size_ranges("sg13g2", "sg13_lv_nmos")[0][1] * 1e-6

    def rounded(name, value):
        if name in SG13G2_COUNTS:
            return max(1, round(value))
        return float(f"{min(value, widest) if name in SG13G2_WIDTHS else value:.{SG13G2_DIGITS}g}")

    return draw(drawn, SG13G2_VARIED, count, rounded)


def assignments(candidate):
    return {name: f"{value:.9g}" for name, value in candidate.items()}


def with_parameters(text, values):
    """The deck with these values written into its .param lines."""
    lines, missing = [], set(values)
    for line in text.splitlines():
        if is_param(line):
            for name, value in values.items():
                line, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", line)
                if count:
                    missing.discard(name)
        lines.append(line)
    if missing:
        raise BenchmarkError(f"the deck has no .param {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def sg13g2_benches(workdir):
    """(deck without models, control lines, figures) of each bench of the first cut."""
    folder = crosscheck.flat_benches(SG13G2_DECK, workdir)
    benches = {}
    for bench in SG13G2_BENCHES:
        text = (folder / f"{bench}.spice").read_text()
        body = SG13G2_BODIES[bench] if bench in SG13G2_BODIES else batch.bench_body(text)
        benches[bench] = (text, body, SG13G2_FIGURES[bench])
    return benches


# SG13G2 BATCH
def sg13g2_batch(bench, text, body, figures, candidates, workdir):
    """Every candidate in one ngspice process at tt, each an alterparam and a reset, with the
    batch's own control script and log reading."""
    # The process is started here and not through batch.run_processes, because spicelib's
    # wait for it polls once a second and would round every batch up to whole seconds.
    folder = Path(workdir).resolve()
    numbers = list(range(1, len(candidates) + 1))
    for number in numbers:
        outputs = folder / f"candidate_{number}"
        shutil.rmtree(outputs, ignore_errors=True)
        outputs.mkdir(parents=True)
    runs = [(number, assignments(candidate), None) for number, candidate in zip(numbers, candidates)]
    deck = characterise.wrap_deck(text, corner_header(SG13G2, CORNER))
    script = batch.control_script(body, figures, runs, folder)
    log = characterise.run_deck(characterise.replace_control(deck, script), folder, f"{SG13G2} {bench} batch", SG13G2)

    # The kit goes into the bench's label so that the SKY130 noise bench's post script,
    # which batch.outcome runs for a bench named noise, stays out.
    outcomes, rest = batch.settle(batch.log_sections(log, numbers), numbers, folder, figures, f"{SG13G2}_{bench}")
    if rest:
        raise BenchmarkError(f"the {SG13G2} {bench} batch stopped before candidate {rest[0]}, see {folder}/ngspice.log")
    for number, candidate in zip(numbers, candidates):
        outcomes[number].sizes = dict(candidate)
    return [outcomes[number] for number in numbers]


def run_sg13g2_batch(benches, candidates, processes, workdir):
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = {bench: pool.submit(sg13g2_batch, bench, *benches[bench], candidates, workdir / bench)
                   for bench in SG13G2_BENCHES}
        return {bench: future.result() for bench, future in futures.items()}


# SG13G2 RUNNER
def sg13g2_candidate(bench, deck, figures, outputs):
    try:
        log = characterise.run_deck(deck, outputs, f"{SG13G2} {outputs.name}", SG13G2)
    except BomsenError as error:
        return batch.Outcome(error=str(error))
    return batch.outcome(log.splitlines(), outputs, figures, f"{SG13G2}_{bench}")


def run_sg13g2_runner(benches, candidates, processes, workdir):
    """One ngspice -b per bench and candidate, the candidate's values written into the deck."""
    header = corner_header(SG13G2, CORNER)
    workdir = Path(workdir).resolve()
    runs = []
    for bench in SG13G2_BENCHES:
        text, body, figures = benches[bench]
        for number, candidate in enumerate(candidates, start=1):
            outputs = workdir / f"{bench}_{number}"
            deck = characterise.wrap_deck(with_parameters(text, assignments(candidate)), header)
            control = ["set num_threads=1", *batch.candidate_lines(body, figures, outputs)]
            runs.append((bench, characterise.replace_control(deck, control), figures, outputs))
    with ThreadPoolExecutor(max_workers=processes) as pool:
        found = list(pool.map(lambda run: sg13g2_candidate(*run), runs))
    results = {bench: [] for bench in SG13G2_BENCHES}
    for (bench, *_), result in zip(runs, found):
        results[bench].append(result)
    return results


# SG13G2 REPORT
def sg13g2_section(processes, workdir):
    """Print the first cut's part of the benchmark and return the problems found."""
    drawn = sg13g2_values(SG13G2_DECK)
    benches = sg13g2_benches(workdir)
    candidates = draw_sg13g2_candidates(drawn, CANDIDATES)
    evaluations = len(candidates) * len(SG13G2_BENCHES)
    print(f"{SG13G2}: {len(candidates)} candidates of the first cut {SG13G2_DECK.name} at {CORNER} x "
          f"{len(SG13G2_BENCHES)} benches ({', '.join(SG13G2_BENCHES)}) = {evaluations} evaluations, seed {SEED}")
    print(f"{', '.join(SG13G2_VARIED)} drawn within {SPREAD:.0%} either way of the deck's values")

    batch_results, batch_s = timed(run_sg13g2_batch, benches, candidates, processes, workdir / "batch")
    runner_results, runner_s = timed(run_sg13g2_runner, benches, candidates, processes, workdir / "runner")
    print()
    for line in ways_table(len(SG13G2_BENCHES), evaluations, batch_s, runner_s):
        print(line)
    print(f"batch over runner: {runner_s / batch_s:.1f} (measured only, the goal of {GOAL} is held on {KIT} alone)")
    print("batch: one ngspice process per bench over every candidate with alterparam and reset, P benches at once")
    print("runner: one ngspice -b per bench deck and candidate with the values written in, P at once")

    problems = compare(candidates, batch_results, runner_results, SG13G2_BENCHES)
    if problems:
        return problems
    print(f"figures agree for all {evaluations} evaluations (relative {RELATIVE:g}, absolute floor {ABSOLUTE:g})")

    print()
    print(f"{SG13G2} cost per candidate at {CORNER}, one ngspice process at a time")
    print(f"  batch and analysis as for {KIT}, the batch's process started directly rather than through spicelib")
    print(cost_heading())
    header = corner_header(SG13G2, CORNER)
    for bench in SG13G2_BENCHES:
        text, body, figures = benches[bench]
        folder = workdir / "cost" / bench
        per_candidate, once = marginal_cost(f"{SG13G2} {bench}", partial(sg13g2_batch, bench, text, body, figures),
                                            candidates, folder)
        analysis = analysis_time(SG13G2, f"{SG13G2} {bench} at {CORNER}", characterise.wrap_deck(text, header), body,
                                 figures, folder)
        print(cost_row(bench, per_candidate, once, analysis))
    return []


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
        print(f"{KIT}: {len(candidates)} candidates at {CORNER} x {len(BENCHES)} benches ({', '.join(BENCHES)}) "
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
        for line in ways_table(len(BENCHES), evaluations, batch_s, runner_s):
            print(line)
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
        print(f"{KIT} cost per candidate at {CORNER}, one ngspice process at a time")
        print(f"  batch: extra wall time per candidate of one batch.run with jobs=1 over {many} candidates")
        print(f"  against one over the first {few}, each the faster of {BATCH_REPEATS} runs; once: the rest of")
        print(f"  the {few}-candidate run, which holds the model load")
        print("  analysis: wall time of the bench's control block alone in one ngspice run, between two")
        print(f"  clock stamps written by ngspice's shell command, the fastest of {REPEATS}")
        print(cost_heading())
        for bench in COST_BENCHES:
            workdir = WORKDIR / "cost" / bench
            per_candidate, once = marginal_cost(bench, partial(sky130_batch, bench), candidates, workdir)
            print(cost_row(bench, per_candidate, once, sky130_analysis_time(bench, workdir)))

        print()
        problems = sg13g2_section(processes, WORKDIR / SG13G2)
        if problems:
            for problem in problems:
                print(f"benchmark: {SG13G2} {problem}", file=sys.stderr)
            print(f"benchmark: {len(problems)} problems on {SG13G2}, see above", file=sys.stderr)
            return 1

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
