"""Figures that a post printed, read back from pytest's captured output."""


def figures(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out.setdefault(name, []).append(float(value))
    return out
