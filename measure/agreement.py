# ==============================================================================
# agreement.py : model codes against the converter on transistors
# ==============================================================================

import os
import re
import sys
from pathlib import Path

from measure import model_sim
from measure.characterise import characterise, environment, run_deck
from measure.converter import conversions, split
from measure.waveform import MeasurementError, print_figure, read_table

CONVERTER_DECK = "benches/converter.sp"
CONVERTER_DATA = "converter.txt"
INCLUDE        = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


# ------------------------------------------------------------------ comparison

def code_error(transistor, model):
    """Largest absolute difference between two code lists of one length."""
    transistor, model = list(transistor), list(model)
    if not transistor or len(transistor) != len(model):
        raise MeasurementError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    for code in transistor + model:
        if not isinstance(code, int) or not 0 <= code < model_sim.CODES:
            raise MeasurementError(f"{code!r} is not a code")
    return max(abs(a - b) for a, b in zip(transistor, model))


# ------------------------------------------------------------------ converter deck

def expand(path, root, depth=0):
    """A deck's text with the project's own includes written in and $ROOT set."""
    if depth > 8:
        raise MeasurementError(f"{path}: includes nest too deeply")
    full = root / path
    if not full.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = []
    for line in full.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines.append(expand(match.group(1), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def converter_deck(root, header, netlist):
    title, _, body = expand(CONVERTER_DECK, root).partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def transistor_codes(folder, root):
    setting = environment()
    folder.mkdir(parents=True, exist_ok=True)
    run_deck(str(folder), "converter", converter_deck(root, setting["header"], setting["netlist"]))
    results, _ = conversions(read_table(str(folder / CONVERTER_DATA)))
    return split(results)


# ------------------------------------------------------------------ the bench

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd().resolve()
    try:
        levels, transistor = transistor_codes(folder / "converter", root)

        parameters, _, _ = characterise(str(folder), str(root))
        binary = model_sim.compile_model(folder / "model")
        model = model_sim.run_dc(binary, folder / "dc", parameters, levels, noise=False)

        error = code_error(transistor, model)
        for number, (level, ours, theirs) in enumerate(zip(levels, transistor, model), start=1):
            print(f"conversion {number}: input {level:+.4f} V", file=sys.stderr)
            print_figure(f"transistor_code_{number}", ours)
            print_figure(f"model_code_{number}", theirs)
        print_figure("code_error_lsb", error)
    except MeasurementError as error:
        print(f"model agreement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
