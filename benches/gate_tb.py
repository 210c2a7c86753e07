"""gate_tb: the gate's cocotb bench around the ring model, and its reset test in Icarus."""
import json
import os
import sys

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "goltick_gate.sv")
TESTS = os.path.join(ROOT, "rtl", "tb")


def simulate(runner, work, module, name, env):
    checks = os.path.join(work, f"{name}.json")
    if os.path.exists(checks):
        os.remove(checks)
    results = runner.test(
        test_module=module, hdl_toplevel="goltick_gate", build_dir=os.path.join(work, "sim"),
        test_dir=os.path.join(work, name), results_xml=os.path.join(work, f"{name}.xml"),
        extra_env=dict(env, GATE_TB_CHECKS=checks), seed=1, log_file=os.path.join(work, f"{name}.log"))
    tests, failed = get_results(results)
    if not os.path.exists(checks):
        sys.exit(f"gate_tb: {name} wrote no checks, see {work}/{name}.log")
    with open(checks) as f:
        return tests, failed, json.load(f)


def main():
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "gate_tb")), "cocotb"))
    os.makedirs(work, exist_ok=True)
    sys.path.insert(0, TESTS)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="goltick_gate", build_dir=os.path.join(work, "sim"),
                 always=True, log_file=os.path.join(work, "build.log"))

    tests, failed_tests, bench = simulate(runner, work, "test_gate", "bench", {})
    for line in bench["failed"]:
        print(f"failed: {line}")
    if failed_tests:
        print(f"failed: {failed_tests} of {tests} cocotb tests did not finish cleanly (see {work}/bench.log)")

    unknowns = 0
    for en in (0, 1):
        for pd in (0, 1):
            _, reset_failed, reset = simulate(runner, work, "test_gate_reset", f"reset_en{en}_pd{pd}",
                                              {"GATE_RESET_EN": str(en), "GATE_RESET_PD": str(pd)})
            if reset_failed:
                sys.exit(f"gate_tb: the reset test did not finish (EN {en}, PD {pd}), see {work}")
            for when, names in reset["samples"]:
                if names:
                    print(f"unknown: EN {en} PD {pd}, {when}: {' '.join(names)}")
                unknowns += len(names)

    failures = len(bench["failed"]) + failed_tests
    print(f"checks = {bench['checks']}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"{bench['checks'] - len(bench['failed'])} passed, {failures} failed")


if __name__ == "__main__":
    main()
