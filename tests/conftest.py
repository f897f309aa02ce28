import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_post(name):
    path = ROOT / "benches" / "post" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def kit():
    import os
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerMOSlv.lib").exists():
        raise RuntimeError(f"the IHP SG13G2 models are missing under {root}")
    return root


def run_ngspice(case, folder, cells=(), corner="mos_tt", params=None, timeout=600):
    """Run a case deck with the kit's models and the named cells, and return its output."""
    import subprocess
    models = kit()
    osdi = models.parent / "ngspice" / "osdi"
    folder = pathlib.Path(folder)
    init = ["set ngbehavior=hsa", "set num_threads=1"] + [
        f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    lines = (ROOT / "tests" / "cases" / case).read_text().splitlines()
    header = [f".lib {models / 'models' / 'cornerMOSlv.lib'} {corner}",
              f".lib {models / 'models' / 'cornerRES.lib'} res_typ",
              f".lib {models / 'models' / 'cornerCAP.lib'} cap_typ"]
    header += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in cells]
    body = lines[1:]
    if params:
        at = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
        body = body[:at] + [f".param {name}={value}" for name, value in params.items()] + body[at:]
    deck = folder / case
    deck.write_text("\n".join(lines[:1] + header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    return result.returncode, result.stdout + result.stderr
