# ------------------------------------------------------------------------------
# logic.py    Figures from the Icarus testbench logs
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FAIL_LINE = re.compile(r"^FAIL at ", re.M)


def read_figure(text, name):
    """The count on the one line 'name = N' of a testbench log."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise ValueError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise ValueError(f"'{name}' is given {len(lines)} times in the log")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
    if not match:
        raise ValueError(f"unreadable line '{lines[0]}'")
    return int(match.group(1))


def failure_count(text, name):
    """read_figure for a count that must equal the log's FAIL lines."""
    count = read_figure(text, name)
    listed = len(FAIL_LINE.findall(text))
    if listed != count:
        raise ValueError(f"{name} = {count}, but the log lists {listed} FAIL lines")
    return count


def compiler_complaints(text):
    """Warning, error and 'sorry' lines of an iverilog run."""
    return [line for line in text.splitlines()
            if re.search(r"\b(warning|error|sorry)\b", line, re.I)]


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

class IcarusError(RuntimeError):
    pass


def compile_testbench(sources, image, includes=(), log=None):
    """iverilog -g2012 -Wall of the sources into image; a warning fails as an error does.

    Returns the compiler's output, which is also written to log when given.
    """
    command = ["iverilog", "-g2012", "-Wall", *(f"-I{path}" for path in includes), "-o", str(image),
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if log:
        Path(log).write_text(output)
    complaints = compiler_complaints(output)
    if done.returncode != 0 or complaints:
        raise IcarusError(f"iverilog failed or warned on {Path(image).name}\n"
                          + "\n".join(complaints or [output.strip() or f"exit code {done.returncode}"]))
    return output


def run_testbench(image, arguments=(), cwd=None, log=None):
    """vvp of a compiled testbench; a non-zero exit or a run that never reached $finish fails."""
    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=cwd, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if log:
        Path(log).write_text(output)
    if done.returncode != 0 or "$finish called" not in output:
        raise IcarusError(f"vvp of {Path(image).name} stopped with exit code {done.returncode}\n"
                          + output[-2000:])
    return output
