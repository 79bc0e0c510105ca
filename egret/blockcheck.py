# ------------------------------------------------------------------------------
# blockcheck.py    simulation of the routed le4 netlist
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

TESTBENCH = pathlib.Path(__file__).parent.parent / "block" / "le4_tb.v"
VERDICT = re.compile(r"^le4 function (PASS|FAIL)\b.*$", re.M)


class BlockCheckError(RuntimeError):
    pass


def simulate(netlist, models, testbench=TESTBENCH):
    """Compile and run the testbench on a netlist; returns (passed, text)."""
    with tempfile.TemporaryDirectory(prefix="le4_") as folder:
        binary = pathlib.Path(folder, "le4.vvp")
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(binary), "-s", "le4_tb",
             str(testbench), str(netlist), *map(str, models)],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BlockCheckError(f"iverilog failed:\n{compiled.stderr.strip()}")
        # vvp has no step limit, so the testbench's own $finish bounds the run
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    text = run.stdout + run.stderr
    verdicts = VERDICT.findall(text)
    if run.returncode != 0 or len(verdicts) != 1:
        raise BlockCheckError(f"the testbench gave no single verdict:\n{text.strip()}")
    return verdicts[0] == "PASS", text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate le4 over its fixed configurations.")
    parser.add_argument("netlist")
    parser.add_argument("models", nargs="+")
    args = parser.parse_args(argv)
    try:
        passed, text = simulate(args.netlist, args.models)
    except BlockCheckError as error:
        print(error)
        return 1
    print(text.strip())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
