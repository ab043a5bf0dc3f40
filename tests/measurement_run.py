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
