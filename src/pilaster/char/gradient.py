"""Threshold gradient run"""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pilaster import blocks, build
from pilaster.char.linearity import LinearityError, inl, read_currents, worst
from pilaster.char.network import PROFILES, profile_shifts
from pilaster.spice.benches import ladder_deck
from pilaster.spice.run import SimulationError, run, schematic_deck

# Threshold change along the row, about 0.1 % of unit conductance a pitch of mocd6
SLOPE_MV_PER_UM = 0.25

# Run the four cases of a bit count at once
WORKERS = 4

# Solve the operating points far tighter than the gradient's effect
OPTIONS = "reltol=1e-7 abstol=1e-16 vntol=1e-10"


def shifted_netlist(cell, slope, profile="linear"):
    """Return the cell's netlist with each matched unit's threshold raised by the profile's shift at its x.

    A voltage source in series with a gate lowers the gate-source voltage
    by its value, which is the same as raising the threshold by that much.
    """
    row = cell.placement["rows"][0]
    positions = {device["name"]: device["x"] for device in row["devices"]}
    shifts = profile_shifts(positions, slope, profile)

    # Put a source in series with every matched gate
    lines = []
    for line in cell.spice().splitlines():
        fields = line.split()
        name = fields[0][1:] if fields and fields[0].startswith("X") else None
        if name in shifts:
            gate = fields[2]
            fields[2] = f"{name}_SHIFTED"
            lines.append(" ".join(fields))
            lines.append(f"V{name}_SHIFT {name}_SHIFTED {gate} {-shifts[name]:.9g}")
        else:
            lines.append(line)
    missing = set(shifts) - {line.split()[0][1:] for line in lines if line.startswith("X")}
    if missing:
        raise SimulationError(f"units {sorted(missing)} of the record are not in the netlist")
    return "\n".join(lines) + "\n", shifts


def ladder_inl(cell, slope, folder, corner, temp, profile="linear"):
    """Run the ladder bench on the shifted schematic and return every word's INL in LSB."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _shifts = shifted_netlist(cell, slope, profile)
    netlist = folder / f"{cell.name}.spice"
    netlist.write_text(text)
    bits = len([port for port in cell.ports if port.startswith("BN")])
    run(schematic_deck(ladder_deck(bits), netlist, corner, temp, options=OPTIONS), folder)
    currents, _input = read_currents(folder / "ladder_currents.txt")
    return inl(currents)


def study(bits, slope, folder, corner="tt", temp=27, profile="linear"):
    """Return the worst INL of both orders, with and without the gradient of the profile.

    The schematic has an INL of its own that no order changes, so the
    gradient's share is taken word by word against the same order's run
    without the gradient.
    """
    unit = build.MOCD_UNITS[bits]
    orders = {"ladder_order": False, "centroid": True}

    # Run both orders with and without the gradient, one ngspice process each
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {}
        for order, centroid in orders.items():
            cell = blocks.mocd(bits=bits, unit=unit, centroid=centroid)
            base = Path(folder) / f"mocd{bits}_{order}"
            for case, value in (("flat", 0.0), ("gradient", slope)):
                runs[order, case] = pool.submit(ladder_inl, cell, value, base / case, corner, temp, profile)
        results = {key: future.result() for key, future in runs.items()}

    # Take the gradient's share word by word
    figures = {}
    for order in orders:
        flat, sloped = results[order, "flat"], results[order, "gradient"]
        figures[order] = {"nominal": worst(flat), "total": worst(sloped), "gradient": worst(sloped - flat)}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.gradient",
        description="Print the worst INL of the MOCD under a threshold gradient, in ladder and centroid order.",
    )
    parser.add_argument("--bits", type=int, nargs="+", default=[6, 7], choices=sorted(build.MOCD_UNITS))
    parser.add_argument("--slope", type=float, default=SLOPE_MV_PER_UM, help="threshold gradient in mV per um")
    parser.add_argument("--profile", default="linear", choices=PROFILES,
                        help="shift with the distance from the row centre, or with its square and the same end shift")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--folder", help="run folder, a new temporary one by default")
    arguments = parser.parse_args(argv)

    # Run both orders of every bit count
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="gradient_"))
    print(f"{arguments.profile} gradient {arguments.slope} mV/um at {arguments.corner}, {arguments.temp:g} C, "
          f"runs in {folder}", flush=True)

    # Name the bowl's figures apart from the linear ones
    prefix = "" if arguments.profile == "linear" else f"{arguments.profile}_"
    for bits in arguments.bits:
        try:
            figures = study(bits, arguments.slope * 1e-3, folder / arguments.profile, arguments.corner,
                            arguments.temp, arguments.profile)
        except (SimulationError, LinearityError) as error:
            print(f"gradient: {error}", file=sys.stderr)
            return 1
        ladder, centroid = figures["ladder_order"], figures["centroid"]
        print(f"mocd{bits} inl_nominal_lsb = {ladder['nominal']:.5f}")
        print(f"mocd{bits} inl_{prefix}ladder_order_lsb = {ladder['gradient']:.5f}")
        print(f"mocd{bits} inl_{prefix}centroid_lsb = {centroid['gradient']:.5f}")
        print(f"mocd{bits} {prefix}ratio = {ladder['gradient'] / centroid['gradient']:.2f}")
        print(f"mocd{bits} inl_{prefix}ladder_order_total_lsb = {ladder['total']:.5f}")
        print(f"mocd{bits} inl_{prefix}centroid_total_lsb = {centroid['total']:.5f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
