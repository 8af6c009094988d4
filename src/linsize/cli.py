"""linsize command line."""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from . import area, batch, corners, engine, kit, netlist, problem, proof, screen, search, sizing, space, spec, tables
from .checks import layout as layout_checks
from .checks import step as step_check
from .layout import ota


WRITERS = {
    "netlist": (netlist.write, "schematic netlist, one instance a finger"),
    "layout": (ota.write, "Magic Tcl script that draws the OTA"),
}


def run_proof(arguments):
    command = (f"linsize proof --seed {arguments.seed} --count {arguments.count} --draws {arguments.draws}")
    results, rejected = proof.run(arguments.seed, arguments.count, arguments.draws, arguments.jobs, arguments.folder,
                                  arguments.config)
    text, table = proof.report(results, rejected, command, arguments.seed, proof.revision())
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(text)
    lines = proof.pending_rows(table)
    proof.update_pending(arguments.pending, lines)
    print(f"engine proof: {len(results)} sizings, {len(table)} figures, {len(lines)} misses; report {arguments.report}")
    for line in lines:
        print(line)


def run_checks(arguments):
    failed = False
    for name, check in layout_checks.CHECKS.items():
        problems = check(arguments.gds)
        print(f"checks:{name} {'fail' if problems else 'pass'}")
        for found in problems:
            print(f"  {found}")
        failed = failed or bool(problems)
    return 1 if failed else 0


def run_step_check(arguments):
    figures = step_check.read(arguments.values)
    verdict = step_check.judge(figures["step"], figures["ac"], figures["margin"])
    print(f"checks:step_gbw {'pass' if verdict['pass'] else 'fail'}: step {figures['step']:.4g} MHz over ac "
          f"{figures['ac']:.4g} MHz is {verdict['ratio']:.3f}, against {verdict['expected']:.3f} for a two-pole loop "
          f"at {figures['margin']:.1f} deg ({100 * verdict['error']:+.1f}%, tolerance {100 * step_check.TOLERANCE:g}%)")
    return 0 if verdict["pass"] else 1


def run_area_fit(arguments):
    command = f"linsize area-fit --count {arguments.count} --seed {arguments.seed}"
    designs, boxes, model, refused = area.run(arguments.sizing, arguments.count, arguments.seed, arguments.folder,
                                              arguments.jobs)
    target = ("the committed OTA (build/ota/ota.gds)", sizing.load(arguments.sizing), area.bounding_box(arguments.gds)) \
        if Path(arguments.gds).is_file() else None
    text, largest = area.report(designs, boxes, model, command, proof.revision(), target)
    model.save(arguments.model, f"{command}; report doc/area_model.md")
    Path(arguments.report).write_text(text)
    print(f"area model: {len(designs)} layouts ({len(refused)} draws the writer refused), largest error "
          f"{100 * largest:+.2f}%; {arguments.model}, {arguments.report}")


def describe_arrangement(design):
    folds = ", ".join(f"{row.name} {row.folds}" for row in design.rows)
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    bands = {"nwell": "the n-well", "pair": "the n-well and the pair", "all": "every band"}[capacitor.beside]
    return (f"sub-rows {folds}; {capacitor.name} as {capacitor.cells} cell{'s' * (capacitor.cells > 1)} of "
            f"{capacitor.w:g} x {capacitor.l:g} um beside {bands}; {resistor.name} {resistor.orientation}")


def run_arrange(arguments):
    source = Path(arguments.sizing)
    design = sizing.load(source)
    chosen, box = ota.arrange(design)
    kept = [line[2:] for line in source.read_text().splitlines() if line.startswith("# ")]
    kept = [line for line in kept if not line.startswith("Arranged by")]
    command = f"linsize arrange {arguments.sizing}" + (f" --output {arguments.output}" if arguments.output else "")
    header = kept + [f"Arranged by `{command}` at {proof.revision()}: {describe_arrangement(chosen)}; planned box "
                     f"{box:.1f} um2."]
    Path(arguments.output or source).write_text(sizing.dumps(chosen, header))
    print(f"{arguments.output or source}: {describe_arrangement(chosen)}; planned box {box:.1f} um2")


def run_area_check(arguments):
    model = area.Model.load(arguments.model)
    verdict = area.check(model, sizing.load(arguments.sizing), area.bounding_box(arguments.gds))
    print(f"checks:area_model {'pass' if verdict['pass'] else 'fail'}: model {verdict['model']:.0f} um2 against "
          f"a bounding box of {verdict['box']:.0f} um2 ({100 * verdict['error']:+.2f}%, tolerance "
          f"{100 * area.TOLERANCE:g}%)")
    return 0 if verdict["pass"] else 1


def run_evaluate(arguments):
    design = sizing.load(arguments.sizing)
    rows, corner_list = spec.load(arguments.config)
    binding = [row for row in rows if row.binding and row.figure in batch.FIGURE_OF_ROW]
    points = sorted({point for row in binding for point in spec.points(row, corner_list)})

    def progress(done, total):
        bar = "#" * (20 * done // total)
        print(f"\r[{bar:<20}] {done} of {total} model sections", end="\n" if done == total else "", file=sys.stderr,
              flush=True)

    outcome = batch.evaluate(design, [batch.parameters(design)], points, corner_list, arguments.folder,
                             arguments.jobs, progress)[0]
    results = {row.name: {point: values[-1] for point, values in outcome.figures[batch.FIGURE_OF_ROW[row.figure]].items()}
               for row in binding}
    print(f"{len(points)} points, schematic netlist with the drawn sa and sb")
    for name, (point, value) in corners.reduce(binding, results).items():
        row = next(row for row in binding if row.name == name)
        verdict = "met" if corners.meets(row, value) else "missed"
        limit = f"at least {row.minimum:g}" if row.minimum is not None else f"at most {row.maximum:g}"
        print(f"{name:16} {value:10.4g}  {limit:14} {verdict:7} at {point}")
    headroom = min(((values[-1], name[-2:].upper(), point) for name, figures in outcome.figures.items()
                    if name.startswith("headroom_") for point, values in figures.items()), key=lambda item: item[0])
    print(f"{'headroom':16} {1000 * headroom[0]:10.4g}  mV, least VDS - max(VDSAT, 4 kT/q), {headroom[1]} at {headroom[2]}")
    return 0


def run_tables(arguments):
    cut = None
    if arguments.cut:
        cut = tables.read_cells(arguments.cut)
        added = set()
        for path in arguments.sizing:
            added |= sizing_cells(sizing.load(path))
        for process, kind, temperature in list(cut):
            cut[process, kind, temperature] = set(cut[process, kind, temperature]) | {
                (width, length) for cell_kind, width, length in added if cell_kind == kind}
    elif arguments.sizing:
        raise tables.TableError("--sizing adds the cells of a sizing to a cut, and needs --cut")
    for process in tables.build(arguments.folder, arguments.jobs, cut=cut):
        print(f"{arguments.folder}/{process}")
    if cut is not None:
        held = sum(len(cells) for cells in tables.index(arguments.folder).values())
        every = sum(len(tables.every_cell(kind)) for _, kind, _ in cut)
        print(f"{arguments.folder}: {held} of the {every} cells of its {len(cut)} settings")


def sizing_cells(design):
    """The grid's cells that a sizing's rows read, as kind, W and L."""
    values = batch.parameters(design)
    return {(row.kind, width, length) for row in design.rows
            for width, length in tables.nodes(row.kind, values[f"wf_{row.name}"], values[f"l_{row.name}"])}


def run_bench(arguments):
    tables.require_whole(arguments.tables, "linsize bench")
    design = sizing.load(arguments.sizing)
    rows, corner_list = spec.load(arguments.config)
    start = batch.parameters(design)
    candidates = [start, dict(start, wf_pair=start["wf_pair"] - 0.5), dict(start, l_driver=start["l_driver"] - 0.3)]
    points = [spec.Point(name, temp, vdd) for name in ("tt", "sf", "fs") for temp, vdd in ((27.0, 1.2), (-40.0, 1.08))]
    found = batch.benchmark(design, candidates, points, corner_list, arguments.folder, arguments.jobs)
    print(f"{found['evaluations']} evaluations (3 candidates at 6 points): batch evaluator {found['batch_rate']:.3g} "
          f"a core-second, one deck a point through .lib {found['single_rate']:.3g} a core-second, ratio "
          f"{found['ratio']:.3g}; the two ways {'agree' if found['agree'] else 'disagree'} on phase margin")
    every = screen.binding_points(rows, corner_list)
    model = screen.Model(every, corner_list, arguments.tables)
    rates = []
    for pairs, where, label in (([(design, candidate) for candidate in candidates], points, "the same 18 evaluations"),
                                ([(drawn, batch.parameters(drawn)) for drawn in screen.sample(design, 15, 1)], every,
                                 f"16 sizings at {len(every)} points")):
        clock = time.process_time()
        model.evaluate(pairs, where)
        rates.append(len(pairs) * len(where) / (time.process_time() - clock))
        print(f"table model on {label}: {rates[-1]:.4g} candidate-points a core-second")
    print(f"table model against the batch evaluator: {rates[-1] / found['batch_rate']:.4g} times as many a core-second")
    # The search's own unit: a parameter set arranged in its least box, then run through the table model at every
    # point, in one process.
    sizing_problem = problem.Problem(arguments.sizing, arguments.config, jobs=1, table_folder=arguments.tables)
    drawn = [sizing_problem.space.params_of(design) for design in screen.sample(design, 15, 1)]
    sizing_problem.table()
    clock = time.process_time()
    sizing_problem.modelled(drawn)
    rate = len(drawn) * len(every) / (time.process_time() - clock)
    print(f"search's table-model candidates (arranged, then the table model at {len(every)} points): {rate:.4g} "
          "candidate-points a core-second")
    return 0 if found["agree"] else 1


def run_agree(arguments):
    tables.require_whole(arguments.tables, "linsize agree")
    template = sizing.load(arguments.sizing)
    rows, corner_list = spec.load(arguments.config)
    points = screen.binding_points(rows, corner_list)
    designs = screen.sample(template, arguments.draws, arguments.seed)
    found = screen.compare(designs, points, corner_list, arguments.folder, arguments.jobs, arguments.tables)
    print(f"{len(designs)} sizings (the template and {arguments.draws} draws of seed {arguments.seed}) at "
          f"{len(points)} points")
    print(f"{'figure':12} {'tolerance':>10} {'worst error':>12}  {'model':>10} {'evaluator':>10}  where")
    for name, (value, index, point, model_value, evaluator_value) in found["worst"].items():
        kind, tolerance = screen.TOLERANCES[name]
        shown = f"{100 * value:.2f}%" if kind == "relative" else f"{value:.4g}"
        limit = f"{100 * tolerance:g}%" if kind == "relative" else f"{tolerance:g}"
        print(f"{name:12} {limit:>10} {shown:>12}  {model_value:10.5g} {evaluator_value:10.5g}  sizing {index} at {point}")
    print("points outside a tolerance, by sizing: " + " ".join(f"{index}:{count}" for index, count in
                                                             enumerate(found["outside"])))
    print(f"core-seconds: table model {found['model_seconds']:.3g} (tables loaded in {found['load_seconds']:.3g}), "
          f"batch evaluator {found['evaluator_seconds']:.4g}")
    model = screen.Model(points, corner_list, arguments.tables)
    swing = screen.swing_against_bench(model, template, corner_list, Path(arguments.folder) / "swing")
    for point, value, bench in swing:
        evaluated = found["evaluator"][0]["swing_vpp"][point][-1]
        print(f"swing at {point}: table model {value:.4f} V, batch evaluator {evaluated:.4f} V, swing bench "
              f"{bench:.4f} V")
    gain, lecture, values = screen.hand_gain(model, template)
    print(f"gain at {screen.SWING_POINTS[0]}: table model {gain:.3f} dB, gm2 gm8/((gds2 + gds4)(gds7 + gds8)) from "
          f"the same values {lecture:.3f} dB (" + ", ".join(f"{name} {value:.4g}" for name, value in values.items())
          + ")")
    if arguments.report:
        command = (f"linsize agree {arguments.sizing} --draws {arguments.draws} --seed {arguments.seed} "
                   f"-j {arguments.jobs}")
        worst = {name: {"error": value, "sizing": index, "point": str(point), "model": model_value,
                        "evaluator": evaluator_value, "kind": screen.TOLERANCES[name][0],
                        "tolerance": screen.TOLERANCES[name][1]}
                 for name, (value, index, point, model_value, evaluator_value) in found["worst"].items()}
        report = {"command": command, "revision": proof.revision(), "sizings": len(designs), "points": len(points),
                  "worst": worst, "outside": found["outside"], "model_seconds": found["model_seconds"],
                  "evaluator_seconds": found["evaluator_seconds"],
                  "swing": [{"point": str(point), "model": value, "bench": bench,
                             "evaluator": found["evaluator"][0]["swing_vpp"][point][-1]} for point, value, bench in swing],
                  "hand": {"point": str(screen.SWING_POINTS[0]), "model_db": gain, "lecture_db": lecture, **values}}
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(json.dumps(report, indent=1, default=str) + "\n")
    return 0


def size_command(arguments):
    return (f"linsize size {arguments.sizing} --seed {arguments.seed} --global-population "
            f"{arguments.global_population} --global-generations {arguments.global_generations} --keep "
            f"{arguments.keep} --race-steps {arguments.race_steps} --steps {arguments.steps} --generations "
            f"{arguments.generations} --population {arguments.population}"
            + (f" --trials {arguments.trials}" if arguments.trials else "")
            + ("" if arguments.guess else " --no-guess") + (f" --start {arguments.start}" if arguments.start else "")
            + (f" --space {arguments.space}" if arguments.space else "")
            + (f" --config {arguments.config}" if arguments.config != "signoff/ota.toml" else ""))


def size_header(arguments, revision, chosen_area, binding_area):
    """The sizing file's first lines: the command, the code, the start and the areas."""
    started = (f"started from the engine's first guess and the sizing {arguments.start}" if arguments.start
               else "started from the engine's first guess alone" if arguments.guess
               else "started from seeded random draws alone")
    return [f"Written by `{size_command(arguments)}` at {revision}, {started}.",
            f"Model area {chosen_area:.1f} um2; binding rows alone {binding_area:.1f} um2. Run it again, do not edit."]


def run_size(arguments):
    """Sizes the block, writes its sizing file, netlist and layout script, and a report of the run."""

    sizing_problem = problem.Problem(arguments.sizing, arguments.config, arguments.model, arguments.folder,
                                     arguments.jobs, arguments.start, arguments.space, arguments.tables)
    storage = arguments.storage or search.default_storage(arguments.folder)
    command = size_command(arguments)
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        sized = search.run(sizing_problem, arguments.seed, arguments.guess, arguments.global_population,
                           arguments.global_generations, arguments.keep, arguments.race_steps, arguments.steps,
                           arguments.generations, arguments.population, arguments.trials, storage, arguments.study,
                           arguments.batch, progress=not arguments.quiet)
    except search.Infeasible as error:
        print(f"error: {error}; no sizing file is written", file=sys.stderr)
        for name, value in sorted((error.best or {}).items()):
            print(f"  {name}: {value:+.4f} (zero or less is met)", file=sys.stderr)
        (Path(arguments.folder) / "infeasible.json").write_text(json.dumps(
            {"command": command, "commit": proof.revision(), "seconds": time.monotonic() - started,
             "message": str(error), "least_violation": error.best, "params": error.params,
             "candidates": sizing_problem.candidates, "evaluations": sizing_problem.evaluations,
             "table_candidates": sizing_problem.modelled_candidates}, indent=1) + "\n")
        return 1
    finally:
        sizing_problem.close()
    seconds = time.monotonic() - started
    chosen, binding = sized.chosen, sized.binding
    # Read before the sizing file is written over, which would mark the work tree dirty.
    revision = proof.revision()
    header = size_header(arguments, revision, chosen.area, binding.area)
    written = Path(arguments.output or arguments.sizing)
    written.write_text(sizing.dumps(chosen.design, header))
    report = {"command": command, "commit": revision, "config": arguments.config,
              "start": arguments.start or ("first guess" if arguments.guess else "random draws"),
              "seconds": seconds, "jobs": arguments.jobs, "counts": sized.counts, "trials": sized.trials,
              "evaluations": sizing_problem.evaluations, "notes": sized.log,
              "candidates": sizing_problem.candidates, "table_candidates": sizing_problem.modelled_candidates,
              "table_points": sizing_problem.modelled_points,
              "candidates_to_first_feasible": search.candidates_to_best(sizing_problem.found, math.inf),
              "candidates_to_least_area": search.candidates_to_best(sizing_problem.found, 0.01),
              "binding_only": {"area_um2": binding.area, "params": binding.params, "stretch": binding.stretch,
                               "sizing": sizing.dumps(binding.design, header),
                               "worst": problem.worst_figures(sizing_problem.rows, binding.figures, sized.everywhere)},
              "chosen": {"area_um2": chosen.area, "params": chosen.params, "stretch": chosen.stretch,
                         "stretch_met": sized.met,
                         "worst": problem.worst_figures(sizing_problem.rows, chosen.figures, sized.everywhere)},
              "stretch_cost_um2": {name: (None if value is None else value - binding.area)
                                   for name, value in sized.cost.items()}}
    (Path(arguments.folder) / "report.json").write_text(json.dumps(report, indent=1, default=str) + "\n")
    Path(arguments.build).mkdir(parents=True, exist_ok=True)
    netlist.write(written, Path(arguments.build) / "ota.spice")
    ota.write(written, Path(arguments.build) / "ota.tcl")
    print(f"binding rows alone: {binding.area:.1f} um2 (model)")
    print(f"sizing {written}: {chosen.area:.1f} um2 (model), stretch rows met: {', '.join(sized.met) or 'none'}")
    return 0


def argument_parser():
    parser = argparse.ArgumentParser(prog="linsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, about) in WRITERS.items():
        command = commands.add_parser(name, help=f"write the {about} from a sizing file")
        command.add_argument("sizing")
        command.add_argument("output")
    command = commands.add_parser("models", help="write one section of the kit's combined model library")
    command.add_argument("process", choices=kit.PROCESSES)
    command.add_argument("output")
    command = commands.add_parser("proof", help="hold the equation engine against ngspice on drawn sizings")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--count", type=int, default=10, help="sizings kept")
    command.add_argument("--draws", type=int, default=60, help="most sizings drawn before the proof gives up")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--folder", default="build/proof")
    command.add_argument("--report", default="doc/engine_proof.md")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--config", default="signoff/ota.toml", help="the specification; its tt corner gives the load")
    command = commands.add_parser("check", help="the own layout checks: closed tap rings, end dummies and capm over field")
    command.add_argument("gds")
    command = commands.add_parser("tables", help="tables of the LVT fingers and the passives at every process, under build/")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--folder", default="build/tables")
    command.add_argument("--cut", help="build only the cells that this file lists, at its settings, for the tests")
    command.add_argument("--sizing", action="append", default=[],
                         help="with --cut, add the cells that this sizing reads at every setting of the cut")
    command = commands.add_parser("area-fit", help="fit the area model to layouts of drawn sizings")
    command.add_argument("--count", type=int, default=8)
    command.add_argument("--seed", type=int, default=3)
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--folder", default="build/area")
    command.add_argument("--sizing", default="designs/ota/sizing.toml")
    command.add_argument("--gds", default="build/ota/ota.gds")
    command.add_argument("--model", default="designs/ota/area_model.json")
    command.add_argument("--report", default="doc/area_model.md")
    command = commands.add_parser("arrange", help="choose a sizing's arrangement from the layout writer's list and "
                                  "write it into the sizing file")
    command.add_argument("sizing")
    command.add_argument("--output", help="write here instead of over the sizing")
    command = commands.add_parser("area-check", help="hold the area model against a built layout's bounding box")
    command.add_argument("sizing")
    command.add_argument("gds")
    command.add_argument("--model", default="designs/ota/area_model.json")
    command = commands.add_parser("evaluate", help="every binding row's worst figure and where, from the batch evaluator")
    command.add_argument("sizing")
    command.add_argument("--config", default="signoff/ota.toml")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--folder", default="build/batch")
    command = commands.add_parser("bench", help="evaluations a core-second: batch evaluator, one deck a point, table model")
    command.add_argument("--sizing", default="designs/ota/sizing.toml")
    command.add_argument("--config", default="signoff/ota.toml")
    command.add_argument("-j", "--jobs", type=int, default=1)
    command.add_argument("--folder", default="build/bench")
    command.add_argument("--tables", default="build/tables")
    command = commands.add_parser("agree", help="the table model against the batch evaluator at every binding point")
    command.add_argument("sizing", nargs="?", default="designs/ota/sizing.toml")
    command.add_argument("--config", default="signoff/ota.toml")
    command.add_argument("--draws", type=int, default=10)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--folder", default="build/agree")
    command.add_argument("--report", help="a JSON file for doc/screen_report.py")
    command.add_argument("--tables", default="build/tables")
    command = commands.add_parser("hand", help="slew as I5/CM and the lecture's white noise from a sizing's .op at tt")
    command.add_argument("sizing")
    command.add_argument("--config", default="signoff/ota.toml", help="the specification; its tt corner gives the load")
    command.add_argument("--folder", default="build/hand")
    command = commands.add_parser("size", help="least-area sizing under the specification; writes the sizing file")
    command.add_argument("sizing", help="the sizing file, read as the template and written over")
    command.add_argument("--global-population", type=int, default=search.GLOBAL_POPULATION,
                         help="differential evolution on the table model")
    command.add_argument("--global-generations", type=int, default=search.GLOBAL_GENERATIONS)
    command.add_argument("--keep", type=int, default=search.KEEP, help="its distinct candidates that start regions")
    command.add_argument("--race-steps", type=int, default=search.RACE_STEPS,
                         help="steps of every region before the best goes on alone")
    command.add_argument("--steps", type=int, default=search.STEPS, help="trust-region steps of the one that goes on")
    command.add_argument("--generations", type=int, default=search.GENERATIONS,
                         help="NSGA-II generations on the table model for the stretch rows")
    command.add_argument("--population", type=int, default=search.POPULATION)
    command.add_argument("--trials", type=int, default=search.TRIALS, help="TPE trials in ngspice before the regions")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--batch", type=int, default=search.BATCH, help="TPE trials asked for and evaluated together")
    command.add_argument("--no-guess", dest="guess", action="store_false",
                         help="no start from the engine's first guess")
    command.add_argument("--start", help="a sizing file to seed a re-sizing beside the first guess")
    command.add_argument("--storage", help="an Optuna storage URL; default a SQLite file in the folder")
    command.add_argument("--study", default="ota")
    command.add_argument("--space", help="the sizing space; default space.toml beside the sizing file")
    command.add_argument("--config", default="signoff/ota.toml")
    command.add_argument("--model", default="designs/ota/area_model.json")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.add_argument("--folder", default="build/size")
    command.add_argument("--build", default="build/ota", help="where the netlist and layout script go")
    command.add_argument("--output", help="write the sizing here instead of over the template")
    command.add_argument("--quiet", action="store_true")
    command.add_argument("--tables", default="build/tables", help="the whole grid of device tables")
    command = commands.add_parser("step-gbw", help="hold step.gbw_mhz against ac.gbw_mhz at tt from a sign-off run")
    command.add_argument("values", help="values.csv of a signoff run")
    return parser


def main(argv=None):
    arguments = argument_parser().parse_args(argv)
    try:
        if arguments.command == "models":
            kit.write_section(arguments.process, arguments.output)
        elif arguments.command == "proof":
            run_proof(arguments)
        elif arguments.command == "check":
            return run_checks(arguments)
        elif arguments.command == "tables":
            run_tables(arguments)
        elif arguments.command == "area-fit":
            run_area_fit(arguments)
        elif arguments.command == "arrange":
            run_arrange(arguments)
        elif arguments.command == "area-check":
            return run_area_check(arguments)
        elif arguments.command == "evaluate":
            return run_evaluate(arguments)
        elif arguments.command == "bench":
            return run_bench(arguments)
        elif arguments.command == "agree":
            return run_agree(arguments)
        elif arguments.command == "hand":
            for name, value in proof.hand(arguments.sizing, arguments.folder, arguments.config).items():
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
        elif arguments.command == "step-gbw":
            return run_step_check(arguments)
        elif arguments.command == "size":
            return run_size(arguments)
        else:
            WRITERS[arguments.command][0](arguments.sizing, arguments.output)
    except (sizing.SizingError, kit.KitError, ota.LayoutError, engine.EngineError, proof.ProofError,
            layout_checks.CheckError, step_check.StepError, tables.TableError, screen.ScreenError, area.AreaError,
            batch.BatchError, corners.ReducerError, spec.SpecError, space.SpaceError, problem.ProblemError,
            search.SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
