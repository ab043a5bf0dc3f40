# ==============================================================================
# measurement_run.py : runs a measurement's main and reads its figures
# ==============================================================================


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def run_main(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = module.main()
    return status, figures(capsys.readouterr().out)


def write_columns(path, columns, digits=9):
    """A wrdata table from a dict of equal-length columns, time first."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")
