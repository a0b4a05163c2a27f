# ------------------------------------------------------------------------------
# logic.py    Figures from the Icarus testbench logs
# ------------------------------------------------------------------------------

import re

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
