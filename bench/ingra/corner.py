"""Corner headers for block benches run outside signoff."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ingra.limits.toml"
MODELS = "$PDK_ROOT/asap7/models/ngspice/7nm_{}.pm"
PARAMS = ("res_scale", "cap_scale", "wire_cap", "vt_sigma_fin")


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, wire_cap=None, temp=None, vdd=None, res_scale=None, cap_scale=None):
    """Header of one corner; the other arguments move it to another temperature, supply or passive spread."""
    table = corners()
    if name not in table:
        raise SystemExit(f"unknown corner {name!r}; corners are {', '.join(table)}")
    corner = table[name]
    params = dict(corner["params"])
    for key, value in (("wire_cap", wire_cap), ("res_scale", res_scale), ("cap_scale", cap_scale)):
        if value is not None:
            params[key] = value
    pdk = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [
        f"* {name}",
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import os
    moved = {key: os.environ.get(f"CORNER_{key.upper()}") or None
             for key in ("temp", "vdd", "res_scale", "cap_scale")}
    print(header(sys.argv[1], **moved), end="")
