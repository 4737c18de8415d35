"""f0's supply coefficient split by link: python3 -m eista.links FOLDER [--corners typ,slow_cold].

Each link of the bias chain is made ideal in turn, from the reference down to the NMOS tail, and
what a link adds is the coefficient before it is made ideal less the coefficient after. What is left
once every link is ideal belongs to the conveyor itself. The circuit is the schematic core with the
schematic reference, DAC, divider and buffer, with refsel high, at code 64.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (3.0, 3.3, 3.6)
NOMINAL = 3.3
CODE = 64

CORNERS = {
    "typ": ("tt", "typ", 27.0),
    "slow_cold": ("ss", "wcs", -40.0),
    "slow_hot": ("ss", "wcs", 85.0),
    "fast_cold": ("ff", "bcs", -40.0),
    "fast_hot": ("ff", "bcs", 85.0),
}

# made ideal in this order, each on top of the ones before it
LINKS = (
    ("reference", "the reference's output held at its current at 3.3 V"),
    ("dac", "the DAC's two outputs ideal copies of its input, code / 64"),
    ("leg", "the 0.2 ib leg an ideal copy of the ib diode"),
    ("ptail", "the PMOS tail an ideal copy of the ib diode"),
    ("ntail", "the NMOS tail an ideal copy of its diode"),
)
CONVEYOR = ("conveyor", "what is left: the pair, its loads and copies, with ideal tails")


class LinkError(RuntimeError):
    """A netlist that can't be split as asked, or a run that gives no figure."""


def replace_once(text, pattern, replacement, what):
    """text with the one line that matches pattern replaced; none or several fail."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise LinkError(f"{what}: {len(found)} lines match {pattern!r}, one was expected")
    return re.sub(pattern, replacement, text, flags=re.M)


def width(text, device):
    """w of a device line, in um, with its l, which a copy ratio needs to be equal."""
    match = re.search(rf"^X{device}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", text, flags=re.M | re.I)
    if not match:
        raise LinkError(f"no w and l for X{device}")
    return float(match[1]), float(match[2])


def ratio(text, output, diode):
    """Copy ratio of a mirror output to its diode, which must share the diode's length."""
    (w_out, l_out), (w_in, l_in) = width(text, output), width(text, diode)
    if l_out != l_in:
        raise LinkError(f"X{output} and X{diode} differ in length ({l_out} and {l_in} um)")
    return w_out / w_in


def ideal_conveyor(text, links):
    """The conveyor's netlist with its bias links in links made ideal current copies."""
    if "leg" in links or "ptail" in links:
        legs = {name: ratio(text, device, "MPB") for name, device in (("leg", "MPBL"), ("ptail", "MPT"))}
        text = replace_once(text, r"^XMPB ib ib vdd vdd ", "XMPB ib_sense ib vdd vdd ", "ib diode")
        text = text.replace("\n.ends", "\nvmpb ib_sense ib 0\n.ends")
        if "leg" in links:
            text = replace_once(text, r"^XMPBL bn ib vdd vdd .*$", f"fmpbl vdd bn vmpb {legs['leg']:.6g}", "0.2 ib leg")
        if "ptail" in links:
            text = replace_once(text, r"^XMPT sp ib vdd vdd .*$", f"fmpt vdd sp vmpb {legs['ptail']:.6g}", "pmos tail")
    if "ntail" in links:
        tail = ratio(text, "MNT", "MNB")
        text = replace_once(text, r"^XMNB bn bn vss vss ", "XMNB bn_sense bn vss vss ", "nmos diode")
        text = replace_once(text, r"^XMNT sn bn vss vss .*$", f"fmnt sn vss vmnb {tail:.6g}", "nmos tail")
        text = text.replace("\n.ends", "\nvmnb bn bn_sense 0\n.ends")
    return text


def ideal_top(text, links, reference_a=None):
    """The top level with the reference held and the DAC's conveyor outputs ideal, as links asks."""
    if "reference" in links:
        if reference_a is None:
            raise LinkError("the reference can't be held without its current at 3.3 V")
        text = replace_once(text, r"^(xref .*) idac eista_ref$", r"\1 reference_open eista_ref", "reference")
        text = text.replace("\n.ends", f"\nvreference_open reference_open vss 0\n"
                                       f"ireference_held vdd idac {reference_a:.6e}\n.ends")
    if "dac" in links:
        text = replace_once(text, r"^xdac vdd vss idac (.*) ib1 ib2 ibuf (.*)eista_dac$",
                            r"xdac vdd vss idac_sense \1 ib1_open ib2_open ibuf \2eista_dac", "dac")
        text = text.replace("\n.ends", f"\nvdac idac idac_sense 0\nvopen1 ib1_open vdd 0\nvopen2 ib2_open vdd 0\n"
                                       f"fib1 ib1 vss vdac {CODE / 64:g}\nfib2 ib2 vss vdac {CODE / 64:g}\n.ends")
    return text


def deck(corner, vdd, netlists):
    """AC at code 64 with refsel high, and the DAC's input current from the operating point."""
    process, passives, temperature = CORNERS[corner]
    includes = "\n".join(f'.include "{path}"' for path in netlists)
    return f"""* eista supply links
.lib cornerMOShv.lib mos_{process}
.lib cornerRES.lib res_{passives}
.lib cornerCAP.lib cap_{passives}
.temp {temperature:g}
.param vdd={vdd:g} code={CODE} refsel=1 pd=0
{includes}
.include "{ROOT}/benches/lib/code.inc"
.option method=gear reltol=1e-4 itl1=1000
vrefsel refsel_level 0 {{vdd}}
rrefsel refsel_level refsel 1k
vpd pd 0 0
vdd vdd 0 {{vdd}}
rsource source in 1k
cload out 0 2p
vin source vcm dc 0 ac 1
xdut vdd 0 in out vcm iref b0 b1 b2 b3 b4 b5 b6 b7 refsel pd eista
.control
op
let dac_input_a = @n.xdut.xdac.xmr.nsg13_hv_nmos[ids]
print dac_input_a
ac dec 100 100k 10meg
let phase = cph(v(xdut.b) / (v(source) - v(vcm))) * 180 / pi
meas ac f0_hz when phase=-90
.endc
.end
"""


def coefficient(f0_by_supply):
    """(f0(3.6 V) - f0(3.0 V)) / 0.6 V relative to f0 at 3.3 V, in %/V."""
    missing = [vdd for vdd in SUPPLIES if vdd not in f0_by_supply]
    if missing:
        raise LinkError(f"no f0 at {', '.join(f'{vdd:g} V' for vdd in missing)}")
    low, nominal, high = (f0_by_supply[vdd] for vdd in SUPPLIES)
    if not all(value > 0 for value in (low, nominal, high)):
        raise LinkError(f"f0 of {low:g}, {nominal:g} and {high:g} Hz can't be right")
    return 100 * (high - low) / (SUPPLIES[-1] - SUPPLIES[0]) / nominal


def split(coefficients):
    """[(link, %/V)] from the coefficients of the stages, stage k having the first k links ideal."""
    if len(coefficients) != len(LINKS) + 1:
        raise LinkError(f"{len(coefficients)} stages, {len(LINKS) + 1} expected")
    shares = [(name, coefficients[k] - coefficients[k + 1]) for k, (name, _) in enumerate(LINKS)]
    return shares + [(CONVEYOR[0], coefficients[-1])]


def netlists(folder, stage, reference_a):
    """Write the netlists of one stage into folder and return their paths."""
    links = [name for name, _ in LINKS[:stage]]
    folder.mkdir(parents=True, exist_ok=True)
    built = ROOT / "build" / "netlist"
    sources = {
        "eista_cccii.spice": ideal_conveyor((built / "eista_cccii.spice").read_text(), links),
        "eista_dac.spice": (built / "eista_dac.spice").read_text(),
        "eista_vcm.spice": (built / "eista_vcm.spice").read_text(),
        "eista_buffer.spice": (built / "eista_buffer.spice").read_text(),
        "eista_ref.spice": (built / "eista_ref.spice").read_text(),
        "eista_core.spice": (ROOT / "spice" / "eista_core.spice").read_text(),
        "eista.spice": ideal_top((ROOT / "spice" / "eista.spice").read_text(), links, reference_a),
    }
    paths = []
    for name, text in sources.items():
        (folder / name).write_text(text)
        paths.append((folder / name).resolve())
    return paths


def stage_runs(folder, corner, stage, reference_a=None):
    """{vdd: figures} of one stage at one corner."""
    where = folder / corner / f"stage{stage}"
    paths = netlists(where, stage, reference_a)
    (where / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    temperature = CORNERS[corner][2]

    def one(vdd):
        figures = ngspice.run(deck(corner, vdd, paths), where, f"vdd{vdd:g}", temperature=temperature)
        if "f0_hz" not in figures or "dac_input_a" not in figures:
            raise LinkError(f"{corner} stage {stage} at {vdd:g} V printed no f0 or DAC input current")
        return vdd, figures

    with ThreadPoolExecutor(len(SUPPLIES)) as pool:
        return dict(pool.map(one, SUPPLIES))


def corner_split(folder, corner):
    """[(link, %/V)] at one corner, with the coefficient as built."""
    first = stage_runs(folder, corner, 0)
    reference_a = first[NOMINAL]["dac_input_a"]
    coefficients = [coefficient({vdd: figures["f0_hz"] for vdd, figures in first.items()})]
    for stage in range(1, len(LINKS) + 1):
        runs = stage_runs(folder, corner, stage, reference_a)
        coefficients.append(coefficient({vdd: figures["f0_hz"] for vdd, figures in runs.items()}))
    return coefficients[0], split(coefficients)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", default="typ,slow_cold")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"error: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 1
    if not (options.folder / ".spiceinit").is_file():
        print(f"error: {options.folder}/.spiceinit is missing", file=sys.stderr)
        return 1

    rows, status = {}, 0
    for corner in corners:
        try:
            rows[corner] = corner_split(options.folder, corner)
        except (LinkError, ngspice.SimulationError, OSError) as error:
            rows[corner] = str(error)
            status = 1
    print("# link " + " ".join(corners))
    for name, about in LINKS + (CONVEYOR,):
        cells = []
        for corner in corners:
            row = rows[corner]
            cells.append("failed" if isinstance(row, str) else f"{dict(row[1])[name]:.2f}")
        print(f"{name} {' '.join(cells)}  # {about}")
    totals = ["failed" if isinstance(rows[corner], str) else f"{rows[corner][0]:.2f}" for corner in corners]
    print(f"total {' '.join(totals)}  # as built")
    for corner in corners:
        if isinstance(rows[corner], str):
            print(f"{corner} failed: {rows[corner]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
