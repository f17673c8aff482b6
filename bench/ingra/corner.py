"""Corner headers for block benches run outside signoff."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ingra.limits.toml"
MODELS = "$PDK_ROOT/asap7/models/ngspice/7nm_{}.pm"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, wire_cap=None, temp=None, vdd=None):
    """Header of one corner; temp and vdd move it to another temperature or supply."""
    table = corners()
    if name not in table:
        raise SystemExit(f"unknown corner {name!r}; corners are {', '.join(table)}")
    corner = table[name]
    params = dict(corner["params"])
    if wire_cap is not None:
        params["wire_cap"] = wire_cap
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
    temp = os.environ.get("CORNER_TEMP") or None
    vdd = os.environ.get("CORNER_VDD") or None
    print(header(sys.argv[1], temp=temp, vdd=vdd), end="")
