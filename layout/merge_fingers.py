import sys
from pathlib import Path


# magic gives every finger an instance of its own, and the core's 376 varactor fingers slow its
# transient about forty times, so instances that agree in every node, model and parameter become one with m
def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the netlist")
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in an extracted netlist")

    merged = []
    groups = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx":
            merged.append(line)
            continue
        if any(field.lower().startswith("m=") for field in fields):
            raise ValueError(f"instance already has a multiplier: {line}")
        key = tuple(fields[1:])
        if key in groups:
            groups[key][1] += 1
            continue
        groups[key] = [len(merged), 1]
        merged.append(line)

    for key, (index, count) in groups.items():
        if count > 1:
            merged[index] += f" m={count}"
    return "\n".join(merged) + "\n"


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.write_text(merge(source.read_text()))


if __name__ == "__main__":
    main()
