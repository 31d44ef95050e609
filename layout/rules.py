import pathlib
import re

RULES = pathlib.Path(__file__).resolve().parent.parent / "tech" / "rules.tcl"


def read(names, path=RULES):
    table = {}
    for name, value in re.findall(r"dict set table (\w+) (\{[^}]*\}|\S+)", pathlib.Path(path).read_text()):
        table[name] = value.strip("{}")
    values = []
    for name in names:
        if name not in table:
            raise ValueError(f"{path}: no {name}")
        words = table[name].split()
        values.append([float(word) for word in words] if len(words) > 1 else float(words[0]))
    return values
