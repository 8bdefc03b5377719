"""Mirror copy error under threshold mismatch"""

import argparse
import ast
import itertools
import json
import math
import re
import sys
import tempfile
from pathlib import Path

from scipy.stats import chi2, norm

from pilaster import tech
from pilaster.spice.benches import MIRROR_REFERENCE_UA
from pilaster.spice.run import SimulationError, run

CELL = "mirror"
NETLIST = Path("build/spice/mirror.spice")
REPORT = Path("build/signoff/fir4/report.json")
ROW = "mirror_copy_mc"

# The sign-off runs a samples row at its corner's own temperature, 27 C at tt
CORNER = "tt"
TEMP = 27

# Switch the kit's mismatch on, as the sign-off does for its samples
MISMATCH_SWITCH = "mc_mm_switch"

# Accept the printed sigma where a correct sign-off lands but for the two
# tails of three standard deviations of a normal variable, about 0.27 %
WINDOW_PROBABILITY = 2 * norm.sf(3)

# The window must leave out a sign-off wrong by this factor either way
FACTOR = 2

# The diode-connected unit carries its share of the current this closely
CURRENT_TOLERANCE = 0.01

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")


class MirrorError(Exception):
    """A model file, netlist, run or report that the hand calculation cannot use."""


class Value:
    """A number with its slope to each mismatch draw of one standard deviation."""

    def __init__(self, number, slopes=None):
        self.number = float(number)
        self.slopes = dict(slopes or {})

    def sigma(self):
        return math.sqrt(sum(slope * slope for slope in self.slopes.values()))

    def _combine(self, other, number, own, others):
        slopes = {key: own * slope for key, slope in self.slopes.items()}
        for key, slope in other.slopes.items():
            slopes[key] = slopes.get(key, 0.0) + others * slope
        return Value(number, {key: slope for key, slope in slopes.items() if slope != 0})

    def add(self, other):
        return self._combine(other, self.number + other.number, 1.0, 1.0)

    def subtract(self, other):
        return self._combine(other, self.number - other.number, 1.0, -1.0)

    def multiply(self, other):
        return self._combine(other, self.number * other.number, other.number, self.number)

    def divide(self, other):
        quotient = self.number / other.number
        return self._combine(other, quotient, 1 / other.number, -quotient / other.number)

    def root(self):
        number = math.sqrt(self.number)
        slope = 0.5 / number if self.slopes else 0.0
        return Value(number, {key: slope * value for key, value in self.slopes.items()})


def statements(text):
    """Return the statements of a SPICE text, comments dropped and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MirrorError(f"a continuation line opens the text, {line}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def assignments(text):
    """Return the name = value pairs of a statement by lower-case name, braces and quotes removed."""
    return {name.lower(): value.strip("{}'").strip() for name, value in ASSIGNMENT.findall(text)}


def evaluate(expression, lookup, draw):
    """Return the Value of a SPICE expression.

    lookup returns the Value of a name, and draw returns the key of the
    next random function's draw. Names are prefixed before parsing,
    because SPICE names such as as are Python keywords.
    """
    text = re.sub(r"(?<![\w.])([a-z_]\w*)", r"n_\1", expression.lower())
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MirrorError(f"cannot read the expression {expression}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return Value(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id[2:])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return value if isinstance(node.op, ast.UAdd) else Value(0).subtract(value)
        if isinstance(node, ast.BinOp):
            operations = {ast.Add: Value.add, ast.Sub: Value.subtract, ast.Mult: Value.multiply,
                          ast.Div: Value.divide}
            if type(node.op) in operations:
                return operations[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name = node.func.id[2:]
            arguments = [walk(argument) for argument in node.args]
            if name == "sqrt" and len(arguments) == 1:
                return arguments[0].root()
            if name == "agauss" and len(arguments) == 3:
                return gaussian(arguments, draw())
        raise MirrorError(f"cannot evaluate {expression}")

    try:
        return walk(tree)
    except (ZeroDivisionError, ValueError) as error:
        raise MirrorError(f"cannot evaluate {expression}, {error}") from None


def gaussian(arguments, key):
    """Return agauss(nominal, variation, sigma) as its nominal value, varying by variation/sigma in its own draw."""
    nominal, variation, sigma = arguments
    if variation.slopes or sigma.slopes or sigma.number == 0:
        raise MirrorError("agauss has a variation or sigma that cannot be judged")
    spread = variation.number / sigma.number
    slopes = dict(nominal.slopes)
    slopes[key] = slopes.get(key, 0.0) + spread
    return Value(nominal.number, slopes)


class Scope:
    """Lazily evaluated parameters, each looked up in this scope and then in the one above."""

    def __init__(self, expressions, above=None, label="the kit"):
        self.expressions = expressions
        self.above = above
        self.label = label
        self.values = {}
        self.open = set()

    def lookup(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.above is None:
                raise MirrorError(f"{self.label} gives no parameter {name}")
            return self.above.lookup(name)
        if name in self.open:
            raise MirrorError(f"the parameter {name} of {self.label} refers to itself")
        self.open.add(name)
        count = itertools.count()
        value = evaluate(self.expressions[name], self.lookup, lambda: f"{self.label}:{name}:{next(count)}")
        self.open.discard(name)
        self.values[name] = value
        return value


def read_file(path):
    """Return the text of a model file, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise MirrorError(f"no model file at {path}")
    return path.read_text()


def global_parameters(folder, corner):
    """Return the .param expressions of the global and corner parameter files of the kit's models."""
    expressions = {}
    for name in ("models_global.spice", f"parameters_fet_{corner}.spice"):
        path = Path(folder) / name
        for statement in statements(read_file(path)):
            if statement.lower().startswith(".param"):
                expressions.update(assignments(statement[len(".param"):]))
    return expressions


def section_switches(corner, kit):
    """Return the .param values of the model library's section of the corner, mismatch switched on."""
    sections = tech.model_sections(kit)
    if corner not in sections:
        raise MirrorError(f"the model library has no section {corner}")
    expressions = {}
    for statement in statements(sections[corner]):
        if statement.lower().startswith(".param"):
            expressions.update(assignments(statement[len(".param"):]))
    if "mismatch_factor" not in expressions:
        raise MirrorError(f"the model library's section {corner} sets no mismatch_factor")
    expressions[MISMATCH_SWITCH] = "1"
    return expressions


def subcircuit(model, folder):
    """Return the header, .param, device and .model statements of a model's subcircuit in models_fet.spice."""
    path = Path(folder) / "models_fet.spice"
    lines = statements(read_file(path))
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(model)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise MirrorError(f"{path} holds {len(starts)} subcircuits {model}, not 1")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise MirrorError(f"the subcircuit {model} in {path} has no .ends")

    # Sort the body into parameters, devices and model cards
    parameters = {}
    devices = []
    cards = []
    for line in body:
        lowered = line.lower()
        if lowered.startswith(".param"):
            parameters.update(assignments(line[len(".param"):]))
        elif lowered.startswith(".model"):
            cards.append(line)
        elif lowered.startswith("m"):
            devices.append(line)
    if len(devices) != 1:
        raise MirrorError(f"the subcircuit {model} in {path} holds {len(devices)} MOS devices, not 1")
    header = assignments(lines[starts[0]])
    return {"header": header, "parameters": parameters, "device": devices[0], "cards": cards, "path": path}


def unit_threshold_sigma(model, parameters, corner=CORNER, kit=tech.KIT):
    """Return the threshold sigma of one device of the model with these instance parameters, in V.

    The kit's subcircuit of the model is evaluated with mismatch switched
    on, and the slope of its device's delvto to every random draw gives
    the sigma. Any other device parameter or model card that varies under
    mismatch fails, because the calculation covers the threshold alone.
    """
    folder = tech.kit_root(kit) / "libs.tech" / "combined" / "continuous"
    model = model.lower()
    found = subcircuit(model, folder)

    # Evaluate the subcircuit's parameters, the instance's first, over the global ones of the corner
    kit_parameters = global_parameters(folder, corner)
    kit_parameters.update(section_switches(corner, kit))
    corner_scope = Scope(kit_parameters, label=f"the kit's {corner} models")
    expressions = dict(found["parameters"])
    expressions.update(found["header"])
    expressions.update({name: f"{value!r}" for name, value in parameters.items()})
    scope = Scope(expressions, corner_scope, label=f"the subcircuit {model}")

    # Take the device's parameters past its name, nodes and model
    fields = found["device"].split(None, 6)
    if len(fields) < 7:
        raise MirrorError(f"the device of the subcircuit {model} has no parameters, {found['device']}")
    device = {}
    for name, expression in assignments(fields[6]).items():
        count = itertools.count()
        device[name] = evaluate(expression, scope.lookup, lambda: f"device:{name}:{next(count)}")
    if "delvto" not in device:
        raise MirrorError(f"the device of the subcircuit {model} sets no delvto")

    # Require mismatch on the threshold alone
    for name, value in device.items():
        if name != "delvto" and value.slopes:
            raise MirrorError(f"the model {model} varies {name} under mismatch, which the calculation does not cover")
    varying = [name for name in scope.expressions if scope.lookup(name).slopes]
    for card in found["cards"]:
        for name in varying:
            if re.search(rf"\b{name}\b", card, re.I):
                raise MirrorError(f"a model card of {model} uses {name}, which varies under mismatch")
    sigma = device["delvto"].sigma()
    if sigma == 0:
        raise MirrorError(f"the model {model} has no threshold mismatch in delvto")
    return sigma


def instance_parameters(text):
    """Return the numeric parameters of a netlist line's tail, by lower-case name."""
    values = {}
    for name, value in assignments(text).items():
        try:
            values[name] = float(value)
        except ValueError:
            raise MirrorError(f"the instance parameter {name}={value} is not a number") from None
    return values


def mirror_units(path, cell=CELL):
    """Return the model, instance parameters and reference and output unit counts of a mirror netlist.

    A reference unit has drain and gate on REF, an output unit drain OUT
    and gate REF, both with source and bulk on VSS. A dummy has every
    terminal on VSS. The calculation needs every unit of the same size.
    """
    path = Path(path)
    if not path.is_file():
        raise MirrorError(f"no mirror netlist at {path}")
    lines = statements(path.read_text())
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise MirrorError(f"{path} holds {len(starts)} subcircuits {cell}, not 1")
    ports = [port.upper() for port in lines[starts[0]].split()[2:]]
    if sorted(ports) != ["OUT", "REF", "VSS"]:
        raise MirrorError(f"the subcircuit {cell} in {path} has ports {' '.join(ports)}, not REF OUT VSS")

    # Sort the units by their nets
    counts = {"reference": 0, "output": 0}
    sizes = set()
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        fields = line.split(None, 6)
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise MirrorError(f"{path} holds a line that is no unit, {line}")
        name, nets, model = fields[0], [net.upper() for net in fields[1:5]], fields[5].lower()
        parameters = instance_parameters(fields[6] if len(fields) > 6 else "")
        if nets == ["VSS"] * 4:
            continue
        role = {("REF", "REF"): "reference", ("OUT", "REF"): "output"}.get(tuple(nets[:2]))
        if role is None or nets[2:] != ["VSS", "VSS"]:
            raise MirrorError(f"{name} has nets {' '.join(nets)}, which make no reference, output or dummy unit")
        counts[role] += 1
        sizes.add((model, tuple(sorted(parameters.items()))))
    else:
        raise MirrorError(f"the subcircuit {cell} in {path} has no .ends")

    # Require both sides and one unit size
    for role, count in counts.items():
        if count == 0:
            raise MirrorError(f"the mirror in {path} has no {role} unit")
    if len(sizes) != 1:
        raise MirrorError(f"the mirror in {path} has units of {len(sizes)} sizes, and the calculation needs one")
    model, parameters = sizes.pop()
    return model, dict(parameters), counts["reference"], counts["output"]


def read_printed(log, names):
    """Return the values that ngspice printed as name = value, by name."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", log, re.M)
        if not match:
            raise MirrorError(f"the log prints no value of {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise MirrorError(f"the log prints {name} as {match.group(1)}, which is not a number") from None
        if not math.isfinite(values[name]):
            raise MirrorError(f"the log prints {name} as {match.group(1)}, which is not finite")
    return values


def unit_gm_over_id(model, parameters, current, folder, corner=CORNER, temp=TEMP, kit=tech.KIT):
    """Return gm/Id of one diode-connected unit at this current, from an ngspice operating point."""
    found = subcircuit(model.lower(), tech.kit_root(kit) / "libs.tech" / "combined" / "continuous")
    device = found["device"].split()[0].lower()
    sizes = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    lines = ["* mirror unit, diode-connected, operating point"] + tech.corner_models(corner, kit=kit)
    lines += [f".temp {temp:g}", f"iunit 0 drain {current:g}", f"xunit drain drain 0 0 {model} {sizes}",
              ".control", "op", f"let gm = @m.xunit.{device}[gm]", f"let id = @m.xunit.{device}[id]",
              "print gm", "print id", ".endc", ".end"]

    # Run and check the unit carries the current
    try:
        log = run("\n".join(lines) + "\n", folder, "unit")
    except SimulationError as error:
        raise MirrorError(f"the unit's operating point failed, {error}") from None
    values = read_printed(log, ["gm", "id"])
    if abs(values["id"] - current) > CURRENT_TOLERANCE * current:
        raise MirrorError(f"the unit carries {values['id']:g} A, not {current:g} A")
    return values["gm"] / values["id"]


def copy_error_sigma(gm_over_id, unit_sigma, reference_units, output_units):
    """Return the copy error sigma in %, a device of k units having the unit's threshold sigma over sqrt(k)."""
    for label, value in (("gm/Id", gm_over_id), ("the threshold sigma", unit_sigma)):
        if not (math.isfinite(value) and value > 0):
            raise MirrorError(f"{label} is {value}, not a positive number")
    for label, count in (("reference", reference_units), ("output", output_units)):
        if count < 1:
            raise MirrorError(f"the {label} side has {count} units")
    reference = unit_sigma / math.sqrt(reference_units)
    output = unit_sigma / math.sqrt(output_units)
    return 100 * gm_over_id * math.hypot(reference, output)


def hand_calculation(netlist, folder, corner=CORNER, temp=TEMP, kit=tech.KIT):
    """Return the parts and the result of the copy error sigma of a mirror netlist."""
    model, parameters, reference_units, output_units = mirror_units(netlist)
    current = MIRROR_REFERENCE_UA * 1e-6 / reference_units
    unit_sigma = unit_threshold_sigma(model, parameters, corner, kit)
    gm_over_id = unit_gm_over_id(model, parameters, current, folder, corner, temp, kit)
    return {
        "reference_units": reference_units,
        "output_units": output_units,
        "unit_current_ua": current * 1e6,
        "threshold_sigma_unit_mv": unit_sigma * 1e3,
        "gm_over_id": gm_over_id,
        "copy_error_sigma_pct": copy_error_sigma(gm_over_id, unit_sigma, reference_units, output_units),
    }


def printed_sigma(report, row=ROW):
    """Return the sigma that a sign-off report prints for a samples row, and its sample count.

    The row's note gives the value, the statistic and the sample count,
    and the report's figure of the row must agree with it.
    """
    path = Path(report)
    if not path.is_file():
        raise MirrorError(f"no sign-off report at {path}")
    try:
        data = json.loads(path.read_text())
        notes = data["checks"]["spec"]["notes"]
        figures = data["figures"]
    except (ValueError, KeyError, TypeError):
        raise MirrorError(f"{path} has no spec check with notes, or no figures") from None

    # Read the row's note
    lines = [note for note in notes if isinstance(note, str) and note.startswith(f"stretch row {row},")]
    if len(lines) != 1:
        raise MirrorError(f"{path} holds {len(lines)} notes of the row {row}, not 1")
    pattern = (rf"stretch row {re.escape(row)}, [a-z]+(?P<schematic> on the schematic)?: (?P<value>\S+) % "
               r"\([^)]*\) at .*, sigma of (?P<samples>\d+) samples")
    match = re.fullmatch(pattern, lines[0])
    if not match:
        raise MirrorError(f"cannot read the note of the row {row}, {lines[0]}")
    try:
        value = float(match.group("value"))
    except ValueError:
        raise MirrorError(f"the note of the row {row} gives {match.group('value')}, which is not a number") from None
    samples = int(match.group("samples"))
    if not (math.isfinite(value) and value > 0) or samples < 2:
        raise MirrorError(f"the note of the row {row} gives a sigma of {value} over {samples} samples")

    # Check the figure of the same netlist
    key = f"spec.{row}" + (".schematic" if match.group("schematic") else "")
    figure = figures.get(key)
    if not isinstance(figure, (int, float)) or not math.isclose(figure, value, rel_tol=1e-5):
        raise MirrorError(f"{path} gives the figure {key} as {figure}, which is not the note's {value}")
    return float(figure), samples


def sigma_window(samples, probability=WINDOW_PROBABILITY):
    """Return the range of printed over true sigma that a correct sign-off leaves with this probability.

    The sample sigma of n normal samples is the true sigma times the root
    of a chi-square variable of n - 1 degrees over n - 1.
    """
    degrees = samples - 1
    low = math.sqrt(chi2.ppf(probability / 2, degrees) / degrees)
    high = math.sqrt(chi2.ppf(1 - probability / 2, degrees) / degrees)
    if not (low > 1 / FACTOR and high < FACTOR):
        raise MirrorError(f"{samples} samples give a window of {low:.3f} to {high:.3f}, "
                          f"which cannot catch a factor of {FACTOR}")
    return low, high


def agrees(printed, hand, samples):
    """Return whether a printed sigma of this many samples lies in the window about the hand calculation."""
    low, high = sigma_window(samples)
    return low <= printed / hand <= high


def compare(report, netlist, folder, corner=CORNER, temp=TEMP, row=ROW):
    """Return the hand calculation, the printed sigma, their ratio, the window and the verdict."""
    printed, samples = printed_sigma(report, row)
    hand = hand_calculation(netlist, folder, corner, temp)
    low, high = sigma_window(samples)
    return dict(hand, printed_sigma_pct=printed, samples=samples, ratio=printed / hand["copy_error_sigma_pct"],
                window_low=low, window_high=high, agrees=agrees(printed, hand["copy_error_sigma_pct"], samples))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.mirror",
        description="Print the mirror's copy error sigma from the kit's threshold mismatch and the unit's gm/Id, "
                    "and compare it with a sign-off report's sigma.",
    )
    parser.add_argument("--netlist", default=str(NETLIST), help=f"mirror netlist, {NETLIST} by default")
    parser.add_argument("--report", help="sign-off report.json to compare with")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--temp", type=float, default=TEMP)
    parser.add_argument("--folder", help="folder of the unit's ngspice run, a new temporary one by default")
    arguments = parser.parse_args(argv)

    # Work out the sigma, and compare it where a report is given
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="mirror_"))
    try:
        if arguments.report:
            figures = compare(arguments.report, arguments.netlist, folder, arguments.corner, arguments.temp)
        else:
            figures = hand_calculation(arguments.netlist, folder, arguments.corner, arguments.temp)
    except (MirrorError, tech.KitError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1

    # Print the parts and the verdict
    for name, value in figures.items():
        if name != "agrees":
            print(f"{name} = {value:.6g}")
    if arguments.report and not figures["agrees"]:
        print(f"mirror: the printed sigma is {figures['ratio']:.3f} times the hand calculation, outside "
              f"{figures['window_low']:.3f} to {figures['window_high']:.3f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
