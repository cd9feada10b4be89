import os
import re
import subprocess
import sys
from pathlib import Path

from .kit import operating_point_fell_back, pdk_root

ROOT = Path(__file__).resolve().parent.parent
IREF_DEFAULT = "10e-6"


def environment(bench):
    try:
        env = {key: os.environ["SIGNOFF_" + key] for key in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP")}
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this bench through signoff")
    env["IREF"] = os.environ.get("SIGNOFF_IREF", IREF_DEFAULT)
    return env


def header(env, vdd, temp):
    # The corner header sets the corner's own supply and temperature, so a
    # deck at other conditions overrides both after it and checks the log.
    return (f".include {env['HEADER']}\n.temp {temp}\n.param vdd={vdd}\n.param iref={iref(env)}\n"
            f".include {env['NETLIST']}\n")


def iref(env):
    """Bench reference current of a run, a row's own value where it sets one."""
    value = env.get("IREF", IREF_DEFAULT)
    try:
        amps = float(value)
    except ValueError:
        sys.exit(f"bench: iref {value!r} is not a number")
    if not 0 < amps < 1e-3:
        sys.exit(f"bench: iref {value!r} is outside 0 to 1 mA")
    return f"{amps:.6g}"


def run(bench, folder, name, deck):
    path = Path(folder, name + ".sp")
    path.write_text(deck)
    log = Path(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        sys.exit(f"{bench}: ngspice failed in {name}, see {log}")
    if operating_point_fell_back(text):
        sys.exit(f"{bench}: operating point fell back to a transient one in {name}")
    return text


def check_conditions(bench, text, name, vdd, temp):
    temps = re.findall(r"TEMP\s*=\s*([-\d.]+)", text)
    supply = re.search(r"^supply_v\s*=\s*([-\d.eE+]+)", text, re.M)
    if not temps or any(abs(float(t) - temp) > 1e-6 for t in temps):
        sys.exit(f"{bench}: {name} did not run at {temp} C")
    if not supply or abs(float(supply.group(1)) - vdd) > 1e-4:
        sys.exit(f"{bench}: {name} did not run at {vdd} V")


ONE_PULSE = """* one pulse at code {code}
{header}
.include {stdcells}
.include {root}/circuits/pulser.spice
.include {root}/benches/fixture.inc
.param iref={iref}
vtrig trig_src 0 pulse(0 {{vdd}} 0.2n 50p 50p 2n 100n)
vpol pol_src 0 {{vdd}}
ven en_src 0 {{vdd}}
vtrim2 trim2 0 {v2}
vtrim1 trim1 0 {v1}
vtrim0 trim0 0 {v0}
.control
save {saves}
tran 1p {stop} 0 1p
meas tran supply_v avg v(vdd) from=0 to=0.2n
echo "supply_v = $&supply_v"
set wr_singlescale
set wr_vecnames
option numdgt=7
{lets}
wrdata {wave} {columns}
.endc
.end
"""


# Trim pins from a deck parameter named code, for decks that alter it.
TRIM_FROM_CODE = ("vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}\n"
                  "vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}\n"
                  "vtrim2 trim2 0 {vdd*floor(code/4)}\n")


def trim_bits(code):
    """Trim pins trim0, trim1, trim2 of a code, least significant first."""
    return [(code >> bit) & 1 for bit in range(3)]


def one_pulse_deck(env, code, vdd, temp, stop, wave, columns, saves, lets=""):
    """Whole-pulser deck that fires one pol-high pulse at a trim code and records the columns."""
    bits = trim_bits(code)
    return ONE_PULSE.format(code=code, header=header(env, vdd, temp), root=ROOT, iref=iref(env),
                            stdcells=pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                            v2=f"{{{bits[2]}*vdd}}", v1=f"{{{bits[1]}*vdd}}", v0=f"{{{bits[0]}*vdd}}",
                            stop=f"{stop:.4g}", wave=wave, columns=" ".join(columns), saves=" ".join(saves),
                            lets=lets)
