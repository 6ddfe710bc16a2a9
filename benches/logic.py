"""Command bench `logic`: span_ctrl's self-checking cases and its reset test in Icarus."""

import ast
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
sys.path[:0] = [str(ROOT), str(BENCH)]

from cocotb_tools.runner import get_runner  # noqa: E402
from rtl_files import rtl_sources  # noqa: E402

TOP = "span_tb"


def sources(root=ROOT):
    files = rtl_sources(root)
    if not any(path.name == "span_ctrl.sv" for path in files):
        raise FileNotFoundError("rtl/span_ctrl.sv is missing")
    return files + [BENCH / "span_tb.sv"]


def case_names(module):
    """Names of the cocotb tests in a test module, in their order."""
    tree = ast.parse((BENCH / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise ValueError(f"{module} holds no cocotb test")
    return names


def read_results(path, module):
    """Pass or fail of each test case in a cocotb results file, keyed by name."""
    if not path.is_file():
        raise FileNotFoundError(f"no results file at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ValueError(f"{path} is not a results file: {error}") from error
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if case.get("classname") != module or not name:
            continue
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        results[name] = "failed" if failed else ("skipped" if skipped else "passed")
    return results


def read_active(path):
    """Errored rx_word of every ACTIVE window in the bench's result, and a line on each window."""
    if not path.is_file():
        raise FileNotFoundError(f"no ACTIVE word result at {path}")
    try:
        windows = json.loads(path.read_text())["windows"]
        total = 0
        lines = []
        for window in windows:
            errors = {int(lane): int(count) for lane, count in window["errors"].items()}
            if not errors or min(errors.values()) < 0 or int(window["words"]) < 0:
                raise ValueError(f"window {window} holds no lanes or a negative count")
            worst = max(errors, key=lambda lane: (errors[lane], -lane))
            total += sum(errors.values())
            lines.append(f"ACTIVE from {window['from']} at {'1' if window['half_rate'] else '2'} Gb/s: "
                         f"{window['words']} words, {sum(errors.values())} errored rx_word, "
                         f"worst lane {worst} with {errors[worst]}")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path} is not an ACTIVE word result: {error}") from error
    if not windows:
        raise ValueError(f"{path} holds no ACTIVE window")
    return total, lines


def run_module(runner, build_dir, work, module, environment):
    """Run one test module, returning whether the simulator itself finished cleanly."""
    results = work / f"{module}.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=work,
                    results_xml=str(results), extra_env=environment, seed=1,
                    log_file=work / f"{module}.log")
    except SystemExit as error:
        print(f"simulation of {module} ended with status {error.code}")
        return False, results
    return True, results


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("SIGNOFF_DIR is not set")
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build_dir = work / "sim_build"
    reset_result = work / "reset.json"
    reset_result.unlink(missing_ok=True)
    active_result = work / "active.json"
    active_result.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                 timescale=("1ps", "1ps"), log_file=work / "build.log")

    clean = True
    failures = 0
    cases = 0
    for module in ("test_span", "test_reset"):
        finished, path = run_module(runner, build_dir, work, module,
                                    {"LOGIC_RESET_RESULT": str(reset_result),
                                     "LOGIC_ACTIVE_RESULT": str(active_result)})
        clean = clean and finished
        expected = case_names(module)
        try:
            results = read_results(path, module)
        except (FileNotFoundError, ValueError) as error:
            print(error)
            clean = False
            results = {}
        for name in expected:
            outcome = results.get(name, "missing")
            print(f"case {module}.{name} {outcome}")
            cases += 1
            failures += outcome != "passed"

    try:
        reset = json.loads(reset_result.read_text())
        unknown = int(reset["unknown_outputs"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"no reset result: {error}")
        return 1

    try:
        active_errors, active_lines = read_active(active_result)
    except (OSError, ValueError) as error:
        print(error)
        return 1
    for line in active_lines:
        print(line)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    print(f"active_errors = {active_errors}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
