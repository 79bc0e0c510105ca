# ------------------------------------------------------------------------------
# ngspice.py       one interactive ngspice process per cell and corner
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

from egret.spice import OPTIONS

# An operating point that ngspice finds only through its transient fallback
# can leave a latch off its held state with no error line, so it fails too.
ERRORS = re.compile(r"^\s*(error\b|.*\bfatal\b|.*no such command|.*timestep too small"
                    r"|.*simulation interrupted|.*simulation\(s\) aborted|.*singular matrix"
                    r"|.*dsub is negative|.*could not find a valid modelname|.*undefined parameter"
                    r"|.*cannot compute substitute|.*numparam expansion errors|.*unknown subckt"
                    r"|.*unknown model|.*transient op started)", re.I)
PRIMER = "n: no such command available in ngspice"
STALL = re.compile(r"timestep too small", re.I)
SHORTER = 0.98
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharError(RuntimeError):
    pass


class Session:
    """An ngspice process in pipe mode, driven command by command.

    Every transient is bounded by a count of time points (ngspice's
    'stop after'), never by seconds, and any error line ends the run."""

    def __init__(self, deck, folder, name="char", step_limit=200000, program="ngspice"):
        if OPTIONS not in deck:
            raise CharError(f"every deck carries '{OPTIONS}'")
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck)
        self.log = open(self.folder / f"{name}.out", "w")
        self.step_limit = step_limit
        self.count = 0
        self.files = 0
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([program, "-p", self.deck.name], cwd=self.folder, env=env,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        # a deck that fails to expand makes ngspice ask whether to run anyway,
        # so a lone 'n' goes first, to answer no there and to be refused otherwise
        self.command("n\necho ready", allowed=(PRIMER,))

    # ==========================================================================
    # Commands
    # ==========================================================================

    def command(self, text, allowed=()):
        """Send one or more lines and return what ngspice printed for them."""
        self.count += 1
        mark = f"@@done{self.count}@@"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise CharError(f"ngspice ended before '{text.splitlines()[0]}': {error}")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                raise CharError(f"ngspice ended (exit {self.process.returncode}) during "
                                f"'{text.splitlines()[0]}': {' | '.join(lines[-5:])}")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.endswith(mark) and not line.endswith(f"echo {mark}"):
                break
            lines.append(line)
        for line in lines:
            if line.strip() in allowed or line.endswith(("-> n", "-> echo ready")):
                continue
            if ERRORS.match(line):
                raise CharError(f"ngspice reported '{line.strip()}' in {self.deck}")
        return lines

    def tran(self, step, stop, start=0.0, tmax=None):
        tmax = tmax or step
        try:
            self.run_tran(step, stop, start, tmax)
        except CharError as error:
            # ngspice can stall on a vanishing step where a time point lands
            # just short of a breakpoint; a largest step 2 % shorter places the
            # points elsewhere and gets past it
            if not STALL.search(str(error)):
                raise
            self.run_tran(step, stop, start, tmax * SHORTER)

    def run_tran(self, step, stop, start, tmax):
        self.command(f"destroy all\ndelete all\nstop after {self.step_limit}")
        lines = self.command(f"tran {step:.12g} {stop:.12g} {start:.12g} {tmax:.12g}")
        if not any(line.startswith("No. of Data Rows") for line in lines):
            raise CharError(f"the transient ended without its data in {self.deck}")

    def op(self):
        self.command("destroy all\ndelete all")
        self.command("op")

    def alter(self, device, value):
        if isinstance(value, (list, tuple)):
            value = "[ " + " ".join(f"{number:.9g}" for number in value) + " ]"
        self.command(f"alter {device} = {value}")

    def values(self, expressions):
        """Print each expression and read back one number for each."""
        found = []
        for expression in expressions:
            lines = self.command(f"print {expression}")
            numbers = [re.fullmatch(rf"\s*\S.*?\s=\s+({NUMBER})\s*", line) for line in lines]
            numbers = [match.group(1) for match in numbers if match]
            if len(numbers) != 1:
                raise CharError(f"expected one value for '{expression}', read {lines[-3:]}")
            found.append(float(numbers[0]))
        return found

    def wave(self, vectors):
        """The last transient's vectors, as a Wave."""
        from egret.char.wave import Wave

        self.files += 1
        path = self.folder / f"wave{self.files % 2}.txt"
        if path.exists():
            path.unlink()
        self.command("set wr_singlescale\nset wr_vecnames\n"
                     f"wrdata {path.name} " + " ".join(vectors))
        return Wave.read(path, vectors)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.communicate()
        self.log.close()
        if self.process.returncode != 0:
            raise CharError(f"ngspice exited {self.process.returncode} on {self.deck}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
