"""Kit devices for the layout scripts: IHP PCells made one at a time, read back with gdstk."""

import hashlib
import os
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "pcells"
LIBRARY = "SG13_dev"


def _kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    klayout = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not klayout.is_dir():
        raise RuntimeError(f"no KLayout set-up under {klayout}")
    os.environ.setdefault("KLAYOUT_PATH", str(klayout))
    for path in (klayout / "python", klayout / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya


def device(kind, name=None, **parameters):
    """One kit device as a gdstk cell named NAME (default: kind and a hash of the values).

    Parameters go to the PCell as strings, such as w="16u"."""
    values = {key: str(value) for key, value in parameters.items()}
    tag = hashlib.sha1(repr(sorted(values.items())).encode()).hexdigest()[:8]
    name = name or f"{kind}_{tag}"
    path = CACHE / f"{name}.gds"
    if not path.is_file():
        pya = _kit()
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(kind, LIBRARY, values)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        cell.name = name
        path.parent.mkdir(parents=True, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        options.write_context_info = False
        layout.write(str(path), options)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise RuntimeError(f"{path} holds no cell {name}")
    return cells[name], [cell for cell in library.cells if cell.name != name]
