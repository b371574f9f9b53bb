#!/usr/bin/env python3
"""Logic bench: the control logic closed around the real-number model, and the reset test."""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from weymark.logic import parse_case, parse_case_log, parse_reset_log  # noqa: E402
from weymark.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
RESET_TEST = ROOT / "tb" / "ctrl_reset_tb.sv"

# Two simulations at a time, the share of the machine that this bench may take
WORKERS = 2


def build_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources():
    """Model, logic and bench sources, the parameter package first."""
    model = sorted((ROOT / "model").glob("*.sv"))
    package = ROOT / "model" / "analog_params.sv"
    if package not in model:
        raise MeasureError("model/analog_params.sv is missing")
    model.remove(package)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise MeasureError("no logic in rtl/")
    return [package] + model + rtl


def compile_bench(folder, top, files):
    image = folder / f"{top}.vvp"
    for path in files:
        if not path.is_file():
            raise MeasureError(f"{path.relative_to(ROOT)} is missing")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in files]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise MeasureError(f"{top} does not compile, see {top}.compile.log:\n{result.stderr[-2000:]}")
    return image


def run_image(folder, image, name, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {result.returncode}")
    return result.stdout + result.stderr


def run_case(folder, image, path):
    case = parse_case(path.read_text(), path.name)
    params = path.parent / case.params
    if not params.is_file():
        raise MeasureError(f"{path.name}: parameter file {case.params} is missing")
    plusargs = [f"+scenario={case.scenario}", f"+params={params}"]
    plusargs += [f"+{key}={value}" for key, value in case.plusargs.items()]
    return parse_case_log(run_image(folder, image, path.stem, plusargs), path.stem)


def main():
    folder = build_folder()
    problems = []

    # cases
    cases = sorted(CASES.glob("*.case"))
    results = {}
    try:
        if not cases:
            raise MeasureError(f"no case in {CASES.relative_to(ROOT)}")
        image = compile_bench(folder, "logic_tb", sources() + [ROOT / "tb" / "logic_tb.sv"])
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {path.stem: pool.submit(run_case, folder, image, path) for path in cases}
            for name, future in futures.items():
                try:
                    results[name] = future.result()
                except MeasureError as err:
                    problems.append(str(err))
    except MeasureError as err:
        problems.append(str(err))

    for name, result in results.items():
        missed = [check for check, passed in result.checks.items() if not passed]
        missed += [f"assertion {check} x{count}" for check, count in result.assertions.items() if count]
        missed += result.errors
        verdict = "pass" if result.failures == 0 else "FAIL"
        detail = f", missed: {'; '.join(missed)}" if missed else ""
        print(f"{name}: {verdict} ({result.failures} failures, {result.simulated_us:.1f} us simulated{detail})")

    # reset test
    unknown = None
    try:
        logic = sorted((ROOT / "rtl").glob("*.sv"))
        image = compile_bench(folder, "ctrl_reset_tb", logic + [RESET_TEST])
        unknown = parse_reset_log(run_image(folder, image, "ctrl_reset_tb"))
    except MeasureError as err:
        problems.append(str(err))

    flags = [result.out_of_band_flagged for result in results.values()
             if result.out_of_band_flagged is not None]
    if results:
        print(f"failures = {sum(result.failures for result in results.values())}")
        print(f"out_of_band_flagged = {int(bool(flags) and all(flags))}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")

    if not flags and results:
        problems.append("no case reports out_of_band_flagged")
    for problem in problems:
        print(f"logic: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
