#!/usr/bin/env python3
"""Mutation run over weave/, one mutant at a time in a scratch copy of the tree."""

import argparse
import ast
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"]
PYTEST = TESTS[:-1]
SKIP = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache", "sim_build")

FLIPPED = {
    ast.Lt: ast.GtE, ast.LtE: ast.Gt, ast.Gt: ast.LtE, ast.GtE: ast.Lt,
    ast.Eq: ast.NotEq, ast.NotEq: ast.Eq, ast.Is: ast.IsNot, ast.IsNot: ast.Is,
    ast.In: ast.NotIn, ast.NotIn: ast.In,
}
SYMBOLS = {
    ast.Lt: "<", ast.LtE: "<=", ast.Gt: ">", ast.GtE: ">=", ast.Eq: "==", ast.NotEq: "!=",
    ast.Is: "is", ast.IsNot: "is not", ast.In: "in", ast.NotIn: "not in", ast.Add: "+", ast.Sub: "-",
}
SWAPPED = {"min": "max", "max": "min", "amin": "amax", "amax": "amin", "argmin": "argmax", "argmax": "argmin",
           "nanmin": "nanmax", "nanmax": "nanmin", "minimum": "maximum", "maximum": "minimum"}
SEQUENCES = (ast.List, ast.ListComp, ast.Tuple, ast.JoinedStr)


def _text_like(node):
    return isinstance(node, SEQUENCES) or (isinstance(node, ast.Constant) and isinstance(node.value, (str, bytes)))


def _main_guard(node):
    test = node.test
    return (isinstance(node, ast.If) and isinstance(test, ast.Compare) and isinstance(test.left, ast.Name)
            and test.left.id == "__name__")


def _nodes(tree):
    """Every node in a fixed order.

    The main guard's block and the inside of a raise (its message) are left out.
    """
    order, stack = [], [tree]
    while stack:
        node = stack.pop()
        if isinstance(node, ast.If) and _main_guard(node):
            continue
        order.append(node)
        if not isinstance(node, ast.Raise):
            stack.extend(reversed(list(ast.iter_child_nodes(node))))
    return order


def _changes(node):
    """(description, apply, line) for each mutation of one node."""
    found = []
    line = (getattr(node, "lineno", 0), getattr(node, "col_offset", 0) + 1)

    # flipped comparisons
    if isinstance(node, ast.Compare):
        for index, op in enumerate(node.ops):
            if type(op) in FLIPPED:
                def flip(target, index=index, op=op):
                    target.ops[index] = FLIPPED[type(op)]()
                found.append((f"`{SYMBOLS[type(op)]}` to `{SYMBOLS[FLIPPED[type(op)]]}`", flip, line))

    # plus and minus swapped, leaving out strings and lists
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        if not (_text_like(node.left) or _text_like(node.right)):
            def swap(target):
                target.op = ast.Sub() if isinstance(target.op, ast.Add) else ast.Add()
            other = "-" if isinstance(node.op, ast.Add) else "+"
            found.append((f"`{SYMBOLS[type(node.op)]}` to `{other}`", swap, line))
    if isinstance(node, ast.AugAssign) and isinstance(node.op, (ast.Add, ast.Sub)) and not _text_like(node.value):
        def swap_augmented(target):
            target.op = ast.Sub() if isinstance(target.op, ast.Add) else ast.Add()
        other = "-=" if isinstance(node.op, ast.Add) else "+="
        found.append((f"`{SYMBOLS[type(node.op)]}=` to `{other}`", swap_augmented, line))

    # a number doubled
    if (isinstance(node, ast.Constant) and isinstance(node.value, (int, float))
            and not isinstance(node.value, bool) and node.value != 0):
        def double(target):
            target.value = 2 * target.value
        found.append((f"{node.value!r} to {2 * node.value!r}", double, line))

    # min and max swapped
    if isinstance(node, ast.Name) and node.id in ("min", "max"):
        def swap_name(target):
            target.id = SWAPPED[target.id]
        found.append((f"`{node.id}` to `{SWAPPED[node.id]}`", swap_name, line))
    if isinstance(node, ast.Attribute) and node.attr in SWAPPED:
        def swap_attribute(target):
            target.attr = SWAPPED[target.attr]
        found.append((f"`.{node.attr}` to `.{SWAPPED[node.attr]}`", swap_attribute, line))

    # raise dropped
    for field, body in ast.iter_fields(node):
        if isinstance(body, list):
            for index, statement in enumerate(body):
                if isinstance(statement, ast.Raise):
                    def drop(target, field=field, index=index):
                        getattr(target, field)[index] = ast.Pass()
                    found.append(("`raise` dropped", drop, (statement.lineno, statement.col_offset + 1)))

    # last index to first
    if isinstance(node, ast.Subscript):
        index = node.slice
        if (isinstance(index, ast.UnaryOp) and isinstance(index.op, ast.USub)
                and isinstance(index.operand, ast.Constant) and index.operand.value == 1):
            def first(target):
                target.slice = ast.Constant(0)
            found.append(("`[-1]` to `[0]`", first, line))
    return found


def sites(source):
    """(node number, change number, (line, column), description) for every mutant of a source file."""
    listed = []
    for number, node in enumerate(_nodes(ast.parse(source))):
        for change, (description, _, line) in enumerate(_changes(node)):
            listed.append((number, change, line, description))
    return listed


def mutant(source, number, change):
    tree = ast.parse(source)
    node = _nodes(tree)[number]
    _changes(node)[change][1](node)
    return ast.unparse(ast.fix_missing_locations(tree)) + "\n"


def spread(items, limit):
    """At most limit items, evenly over the list, so a long module is sampled from top to bottom."""
    if limit is None or len(items) <= limit:
        return items
    return [items[round(step * (len(items) - 1) / (limit - 1))] for step in range(limit)] if limit > 1 else items[:1]


def run_tests(tree, timeout, paths=("tests",)):
    """'passed', 'failed' with the first failing test, or 'timeout', for the test files or folders in paths."""
    # one core: no thread pools in numpy or the simulators
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       MKL_NUM_THREADS="1")
    environment.pop("PYTHONPATH", None)
    process = subprocess.Popen([*PYTEST, *paths], cwd=tree, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # Tests can start ngspice or Icarus, so the whole process group goes.
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return "timeout", ""
    if process.returncode == 0:
        return "passed", ""
    failing = [line.split(" - ")[0] for line in output.splitlines() if line.startswith(("FAILED ", "ERROR "))]
    if process.returncode not in (1, 2):
        return "broken", f"pytest exited {process.returncode}"
    return "failed", failing[0] if failing else "collection failed"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("modules", nargs="*", help="files under weave/ (default: all but __init__.py)")
    parser.add_argument("--limit", type=int, default=None, help="most mutants per module")
    parser.add_argument("--timeout", type=float, default=300, help="seconds before a mutant counts as killed by time-out")
    parser.add_argument("--out", type=Path, default=ROOT / "build/tests/mutants.txt")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build/tests/mutants")
    parser.add_argument("--list", action="store_true", help="count the mutants and stop")
    options = parser.parse_args()

    modules = options.modules or sorted(str(path.relative_to(ROOT)) for path in (ROOT / "weave").glob("*.py")
                                        if path.name != "__init__.py")
    plans = {}
    for module in modules:
        source = (ROOT / module).read_text()
        listed = sites(source)
        plans[module] = (source, listed, sorted(spread(listed, options.limit), key=lambda site: (site[2], site[0], site[1])))
        print(f"{module}: {len(plans[module][2])} of {len(listed)} mutants")
    if options.list:
        return

    # scratch copy and baseline
    tree = options.scratch.resolve() / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    shutil.copytree(ROOT, tree, ignore=SKIP, symlinks=True)
    where = subprocess.run([sys.executable, "-c", "import weave; print(weave.__file__)"], cwd=tree,
                           capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=""))
    if not where.stdout.strip().startswith(str(tree)):
        sys.exit(f"the scratch copy imports weave from {where.stdout.strip() or 'nowhere'}")
    start = time.monotonic()
    outcome, detail = run_tests(tree, options.timeout)
    baseline = time.monotonic() - start
    if outcome != "passed":
        sys.exit(f"the unmutated tests do not pass ({outcome} {detail})")

    lines = [f"Mutation run over {len(modules)} modules of weave/ with `{' '.join(['python3'] + TESTS[1:])}`.",
             f"Unmutated tests pass in {baseline:.1f} s. A mutant whose tests run past {options.timeout:.0f} s "
             "is killed by time-out.", ""]
    totals = {}
    for module, (source, listed, chosen) in plans.items():
        results = []
        for number, change, line, description in chosen:
            (tree / module).write_text(mutant(source, number, change))
            outcome, detail = run_tests(tree, options.timeout)
            results.append((line, description, outcome, detail))
            print(f"{module}:{line[0]}:{line[1]} {description}: {outcome} {detail}", flush=True)
        (tree / module).write_text(source)

        counts = {kind: sum(result[2] == kind for result in results) for kind in ("failed", "timeout", "passed", "broken")}
        totals[module] = counts
        lines.append(f"## {module}: {len(chosen)} of {len(listed)} mutants, {counts['failed']} killed, "
                     f"{counts['timeout']} killed by time-out, {counts['passed']} survived"
                     + (f", {counts['broken']} broke pytest" if counts["broken"] else ""))
        code = source.splitlines()
        label = {"failed": "killed", "timeout": "killed by time-out", "passed": "SURVIVED", "broken": "broke pytest"}
        for (line, column), description, outcome, detail in results:
            text = code[line - 1].strip() if 0 < line <= len(code) else ""
            lines.append(f"{label[outcome]:<18} {line:>4}:{column:<4} {description:<22}  {detail or text}")
        lines.append("")
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text("\n".join(lines) + "\n")

    lines.append("## Totals")
    for module, counts in totals.items():
        lines.append(f"{module:<24} killed {counts['failed'] + counts['timeout']:>4}  survived {counts['passed']:>4}")
    options.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
