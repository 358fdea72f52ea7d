# ----------------------------------------------------------------------------
# kit.py   model figures and corner sections read from the kit
# ----------------------------------------------------------------------------

import ast
import math
import operator
import pathlib
import re
from dataclasses import dataclass

MODELS    = pathlib.Path("libs.tech") / "ngspice" / "models"
SPICEINIT = pathlib.Path("libs.tech") / "ngspice" / ".spiceinit"

MOS_LIBRARY  = "cornerMOShv.lib"
RES_LIBRARY  = "cornerRES.lib"
CAP_LIBRARY  = "cornerCAP.lib"
HBT_LIBRARY  = "cornerHBT.lib"
HBT_DEVICE   = "npn13G2"
RES_DEVICE   = "rppd"
MOS_DEVICES  = ("sg13_hv_nmos", "sg13_hv_pmos")

# Corner field, library and section prefix, in the order of a deck header
CORNER_LIBRARIES = (
    ("process", MOS_LIBRARY, "mos"),
    ("res",     RES_LIBRARY, "res"),
    ("cap",     CAP_LIBRARY, "cap"),
    ("hbt",     HBT_LIBRARY, "hbt"),
)
TYPICAL_PROCESS = "tt"
TYPICAL         = "typ"
MISMATCH        = "_mismatch"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Hbt:
    nf: float               # emission coefficient at tnom
    area_sigma: float       # relative sigma of the area factor, per instance
    library: pathlib.Path   # file holding the typical model card
    mismatch: pathlib.Path  # file holding the mismatch subcircuit


@dataclass(frozen=True)
class Rppd:
    sheet: float            # ohm/sq at 27 C, typical section
    width_offset: float     # m, subcircuit weff offset plus model xw
    subckt_offset: float    # m, subcircuit weff offset alone (mismatch geometry)
    head: float             # ohm m, one contact head is head / w
    smm_rsh: float          # % um
    smm_w: float            # um^1.5
    smm_l: float            # um^1.5
    mismatch_count: float   # sigma of the nsmm multipliers
    library: pathlib.Path
    mismatch: pathlib.Path

    def head_ohms(self, width):
        return self.head / width

    def body_ohms(self, width, length):
        return self.sheet * length / (width + self.width_offset)

    def ohms(self, width, length):
        # Zero-bias value at 27 C. The depletion term of r3_cmc drops out
        # here, and ngspice agrees within 1e-5 at 1 mV across the unit.
        return self.body_ohms(width, length) + 2.0 * self.head_ohms(width)

    def sigma(self, width, length):
        # The r3_cmc model scales each local term with the drawn geometry it
        # receives from the subcircuit (w plus the subcircuit offset, l), in um.
        drawn_w = (width + self.subckt_offset) * 1e6
        drawn_l = length * 1e6
        model_w = (width + self.width_offset) * 1e6
        sheet = 0.01 * self.smm_rsh / math.sqrt(drawn_w * drawn_l)
        narrow = self.smm_w / math.sqrt(drawn_l) / model_w
        short = self.smm_l / math.sqrt(drawn_w) / drawn_l
        body = self.body_ohms(width, length) / self.ohms(width, length)
        return self.mismatch_count * body * math.sqrt(sheet**2 + narrow**2 + short**2)


@dataclass(frozen=True)
class Mos:
    device: str
    a_vt: float             # V m, sigma(VT) = a_vt / sqrt(W L) per device
    a_beta: float           # m, relative current-factor sigma times sqrt(W L)
    sigma_w: float          # m, drawn width, per device
    sigma_l: float          # m, drawn length, per device
    library: pathlib.Path   # file holding the mismatch subcircuit


# ============================================================================
# Files and statements
# ============================================================================

def model_dir(kit_root):
    kit_root = pathlib.Path(kit_root)
    if not kit_root.is_dir():
        raise KitError(f"kit '{kit_root.name}' is not installed (no folder {kit_root})")
    folder = kit_root / MODELS
    if not folder.is_dir():
        raise KitError(f"kit '{kit_root.name}' has no ngspice models (no folder {folder})")
    return folder


def spiceinit(kit_root):
    path = pathlib.Path(kit_root) / SPICEINIT
    model_dir(kit_root)
    if not path.is_file():
        raise KitError(f"kit '{pathlib.Path(kit_root).name}' has no {path}")
    return path


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None


def statements(text):
    # SPICE continuation lines start with '+'; ';' starts an inline comment
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def _block(lines, opener, name, closer, where):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) >= 2 and words[0].lower() == opener and words[1].lower() == name.lower():
                start = index
        elif words and words[0].lower() == closer:
            return lines[start:index + 1]
    if start is None:
        raise KitError(f"{where}: no {opener} {name}")
    raise KitError(f"{where}: {opener} {name} has no {closer}")


def section(path, name):
    return _block(statements(_read(path)), ".lib", name, ".endl", path)


def section_names(path):
    # Only '.lib NAME' opens a section, because '.lib FILE NAME' loads one
    names = []
    for line in statements(_read(path)):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.append(words[1])
    return tuple(names)


def subckt(path, name):
    return _block(statements(_read(path)), ".subckt", name, ".ends", path)


def model(lines, name, where):
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1].lower() == name.lower():
            return line
    raise KitError(f"{where}: no .model {name}")


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s=]+)")


def assignments(text):
    values = {}
    for key, value in ASSIGNMENT.findall(text):
        values[key.lower()] = value.strip("'\"{}").strip()
    return values


def block_params(lines):
    values = {}
    for line in lines:
        head = line.split(None, 1)[0].lower()
        if head in (".param", ".subckt"):
            values.update(assignments(line))
    return values


def includes_of(lines, where):
    names = [line.split()[1].strip("'\"") for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".include"]
    if not names:
        raise KitError(f"{where}: no .include")
    return names


def top_params(lines):
    # .param lines outside every subcircuit
    values, inside = {}, False
    for line in lines:
        head = line.split(None, 1)[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif head == ".param" and not inside:
            values.update(assignments(line))
    return values


def include_of(lines, where):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) >= 2:
            return words[1].strip("'\"")
    raise KitError(f"{where}: no .include")


# ============================================================================
# Expressions
# ============================================================================

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow,
    ast.USub: operator.neg, ast.UAdd: operator.pos,
    ast.Gt: operator.gt, ast.Lt: operator.lt, ast.GtE: operator.ge,
    ast.LtE: operator.le, ast.Eq: operator.eq, ast.NotEq: operator.ne,
}
FUNCTIONS = {"sqrt": math.sqrt}
TERNARY = re.compile(r"\(([^()?:]*)\?([^()?:]*):([^()?:]*)\)")


def _python(expression):
    text = expression.replace("**", "^^")
    text = TERNARY.sub(r"((\2) if (\1) else (\3))", text)
    return text.replace("^^", "**")


def evaluate(expression, names, where, depth=0):
    if depth > 20:
        raise KitError(f"{where}: parameter '{expression}' refers to itself")
    try:
        tree = ast.parse(_python(expression).strip(), mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: cannot parse '{expression}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise KitError(f"{where}: '{expression}' uses unknown parameter '{node.id}'")
            value = names[key]
            if isinstance(value, str):
                return evaluate(value, names, where, depth + 1)
            return float(value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        if isinstance(node, ast.IfExp):
            return walk(node.body) if walk(node.test) else walk(node.orelse)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and len(node.args) == 1
                and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](walk(node.args[0]))
        raise KitError(f"{where}: cannot evaluate '{expression}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise KitError(f"{where}: '{expression}' divides by zero") from None
    except ValueError:
        raise KitError(f"{where}: '{expression}' has no real value") from None


def number(text, where, key):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise KitError(f"{where}: {key} = {text!r} is not a number") from None


def _call(text, function, where):
    # agauss(nominal, absolute, sigmas) and gauss(nominal, relative, sigmas)
    match = re.fullmatch(rf"\s*{function}\s*\((.*)\)\s*", text, re.IGNORECASE)
    if not match:
        raise KitError(f"{where}: '{text}' is not a {function}() draw")
    arguments, depth, current = [], 0, ""
    for char in match.group(1):
        if char == "," and depth == 0:
            arguments.append(current)
            current = ""
            continue
        depth += (char == "(") - (char == ")")
        current += char
    arguments.append(current)
    if len(arguments) != 3:
        raise KitError(f"{where}: '{text}' does not have three arguments")
    return arguments


# ============================================================================
# Corner libraries
# ============================================================================

def section_name(prefix, value, mismatch=False):
    return f"{prefix}_{value}{MISMATCH if mismatch else ''}"


@dataclass(frozen=True)
class CornerLibrary:
    field: str              # corner field that picks the section
    path: pathlib.Path
    prefix: str
    sections: tuple         # every section of the file, in file order

    @property
    def values(self):
        # A value names a section that has a mismatch twin, which leaves out
        # the twins themselves and the global statistics sections (_stat).
        names = set(self.sections)
        start = self.prefix + "_"
        return tuple(name[len(start):] for name in self.sections
                     if name.startswith(start) and name + MISMATCH in names)

    def section(self, value, mismatch=False):
        for name in (section_name(self.prefix, value), section_name(self.prefix, value, True)):
            if name not in self.sections:
                raise KitError(f"{self.path}: no .lib {name}")
        return section_name(self.prefix, value, mismatch)


def corner_library(kit_root, field):
    folder = model_dir(kit_root)
    for name, file, prefix in CORNER_LIBRARIES:
        if name == field:
            library = CornerLibrary(field, folder / file, prefix, section_names(folder / file))
            if not library.values:
                raise KitError(f"{library.path}: no {prefix}_ section has a mismatch twin")
            return library
    raise KitError(f"no corner library serves the field '{field}'")


def corner_libraries(kit_root):
    return tuple(corner_library(kit_root, field) for field, _, _ in CORNER_LIBRARIES)


def corner_sections(kit_root, corner, mismatch=False, libraries=None):
    if libraries is None:
        libraries = corner_libraries(kit_root)
    found = []
    for library in libraries:
        value = getattr(corner, library.field)
        if value not in library.values:
            raise KitError(f"corner '{corner.name}': {library.field} '{value}' is not a corner "
                           f"of the kit; write one of {', '.join(library.values)}")
        found.append((library.path, library.section(value, mismatch)))
    return tuple(found)


def header_lines(kit_root, corner, mismatch=False):
    return [f".lib {path} {name}" for path, name in corner_sections(kit_root, corner, mismatch)]


# ============================================================================
# npn13G2
# ============================================================================

def read_hbt(kit_root):
    folder = model_dir(kit_root)
    corners = corner_library(kit_root, "hbt")
    corner = corners.path
    typical = corners.section(TYPICAL)
    twin = corners.section(TYPICAL, mismatch=True)
    library = folder / include_of(section(corner, typical), f"{corner} {typical}")
    mismatch = folder / include_of(section(corner, twin), f"{corner} {twin}")

    body = subckt(library, HBT_DEVICE)
    card = model(body, f"{HBT_DEVICE}_NX_vbic", f"{library} {HBT_DEVICE}")
    where = f"{library} {HBT_DEVICE}"
    values = assignments(card)
    if "nf" not in values:
        raise KitError(f"{where}: the model card has no nf")
    nf = number(values["nf"], where, "nf")

    body = subckt(mismatch, HBT_DEVICE)
    where = f"{mismatch} {HBT_DEVICE}"
    params = block_params(body)
    device = [line for line in body if line.split()[0].lower().startswith("q")]
    if len(device) != 1:
        raise KitError(f"{where}: expected one transistor line, found {len(device)}")
    area = assignments(device[0]).get("area")
    if area is None or area.lower() not in params:
        raise KitError(f"{where}: the transistor carries no area parameter")
    nominal, spread, sigmas = _call(params[area.lower()], "agauss", where)
    nominal = evaluate(nominal, params, where)
    sigma = evaluate(spread, params, where) / evaluate(sigmas, params, where) / nominal

    if not (0.5 < nf < 2.0 and 0.0 < sigma < 1.0):
        raise KitError(f"{where}: nf {nf} or area sigma {sigma} out of range")
    return Hbt(nf=nf, area_sigma=sigma, library=library, mismatch=mismatch)


# ============================================================================
# rppd
# ============================================================================

def _rppd_lines(path):
    body = subckt(path, RES_DEVICE)
    where = f"{path} {RES_DEVICE}"
    params = block_params(body)
    card = assignments(model(body, f"res_{RES_DEVICE}", where))
    device = [line for line in body if line.split()[0].lower().startswith("n")]
    if len(device) != 1:
        raise KitError(f"{where}: expected one r3_cmc line, found {len(device)}")
    return params, card, assignments(device[0]), where


def _geometry(params, instance, width, length, where):
    names = dict(params)
    names.update({"w": width, "l": length, "b": 0.0, "postsim": 0.0})
    device_w = evaluate(instance.get("w", "w"), names, where)
    device_l = evaluate(instance.get("l", "l"), names, where)
    return device_w, device_l, names


def read_rppd(kit_root):
    folder = model_dir(kit_root)
    corners = corner_library(kit_root, "res")
    corner = corners.path
    name = corners.section(TYPICAL)
    twin = corners.section(TYPICAL, mismatch=True)
    typical = section(corner, name)
    where = f"{corner} {name}"
    library = folder / include_of(typical, where)
    mismatch = folder / include_of(section(corner, twin), f"{corner} {twin}")

    params, card, instance, here = _rppd_lines(library)
    sheet_name = card.get("rsh")
    sheet_values = block_params(typical)
    if sheet_name is None:
        raise KitError(f"{here}: the model card has no rsh")
    sheet = evaluate(sheet_name, sheet_values, where)
    xw = number(card.get("xw", "0"), here, "xw") * 1e-6

    # Width offset and head resistance taken at two widths, so that the
    # subcircuit's own expressions decide the split.
    probes = []
    for probe in (1e-6, 4e-6):
        device_w, device_l, names = _geometry(params, instance, probe, 10e-6, here)
        if abs(device_l - 10e-6) > 1e-15:
            raise KitError(f"{here}: length {device_l} differs from the drawn length at b=0")
        head = evaluate(card.get("rc", "0"), names, here) * probe
        probes.append((round(device_w - probe, 15), head))
    (subckt_offset, head), other = probes
    if abs(other[0] - subckt_offset) > 1e-15 or abs(other[1] - head) > 1e-9 * max(head, 1e-12):
        raise KitError(f"{here}: width offset or head resistance is not of the form "
                       f"w + offset and head / w")

    spread_params, spread_card, spread_instance, spread_where = _rppd_lines(mismatch)
    if number(spread_instance.get("sw_mman", "0"), spread_where, "sw_mman") != 1:
        raise KitError(f"{spread_where}: mismatch is not switched on (sw_mman)")
    if number(spread_card.get("sw_mmgeo", "0"), spread_where, "sw_mmgeo") != 0:
        raise KitError(f"{spread_where}: sw_mmgeo other than 0 is not handled")
    counts = []
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        if key not in spread_instance:
            raise KitError(f"{spread_where}: no {key} on the r3_cmc line")
        nominal, spread, sigmas = _call(spread_instance[key], "gauss", spread_where)
        nominal = evaluate(nominal, spread_params, spread_where)
        counts.append(nominal * evaluate(spread, spread_params, spread_where) / evaluate(sigmas, spread_params, spread_where))
    if max(counts) - min(counts) > 1e-12:
        raise KitError(f"{spread_where}: nsmm draws of unequal spread are not handled")
    smm = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        if key not in spread_card:
            raise KitError(f"{spread_where}: the model card has no {key}")
        smm[key] = number(spread_card[key], spread_where, key)

    rppd = Rppd(sheet=sheet, width_offset=round(subckt_offset + xw, 15),
                subckt_offset=subckt_offset, head=head, mismatch_count=counts[0], library=library, mismatch=mismatch, **smm)
    if not (sheet > 0 and head >= 0 and abs(rppd.width_offset) < 1e-6):
        raise KitError(f"{here}: sheet {sheet} or head {head} out of range")
    return rppd


# ============================================================================
# hv MOS
# ============================================================================

# Two geometries, so that the kit's own expressions show how each draw scales
MOS_PROBES = ((1e-6, 1e-6), (4e-6, 0.5e-6))


def _holds_subckt(lines, name):
    return any(len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
               and line.split()[1].lower() == name.lower() for line in lines)


def _mos_draws(body, where):
    instances = [assignments(line) for line in body if line.split()[0].lower().startswith("n")]
    if not instances:
        raise KitError(f"{where}: no transistor line")
    draws = {}
    for key in ("delvto", "factuo", "w", "l"):
        texts = {instance.get(key) for instance in instances}
        if None in texts:
            raise KitError(f"{where}: a transistor line has no {key}")
        if len(texts) != 1:
            raise KitError(f"{where}: the transistor lines draw {key} differently")
        draws[key] = _call(texts.pop(), "agauss", where)
    return draws


def _spread(arguments, names, where):
    nominal, spread, sigmas = (evaluate(text, names, where) for text in arguments)
    if sigmas == 0:
        raise KitError(f"{where}: mismatch is switched off (mm_ok)")
    return nominal, abs(spread / sigmas)


def read_mos(kit_root, device):
    folder = model_dir(kit_root)
    library = corner_library(kit_root, "process")
    corner, name = library.path, library.section("tt", True)
    where = f"{corner} {name}"
    lines = section(corner, name)
    params = block_params(lines)
    holders = []
    for name in includes_of(lines, where):
        included = statements(_read(folder / name))
        params.update(top_params(included))
        if _holds_subckt(included, device):
            holders.append(folder / name)
    if len(holders) != 1:
        raise KitError(f"{where}: {len(holders)} included files define {device}, not one")
    library = holders[0]
    here = f"{library} {device}"
    body = subckt(library, device)
    draws = _mos_draws(body, here)

    # Instance defaults such as mm_ok, then the section's parameters
    names = block_params(body[:1])
    names.update(params)
    found = []
    for width, length in MOS_PROBES:
        names.update(w=width, l=length, m=1.0)
        area = math.sqrt(width * length)
        shift, sigma_vt = _spread(draws["delvto"], names, here)
        factor, sigma_factor = _spread(draws["factuo"], names, here)
        drawn_w, sigma_w = _spread(draws["w"], names, here)
        drawn_l, sigma_l = _spread(draws["l"], names, here)
        if shift != 0 or factor != 1:
            raise KitError(f"{here}: delvto is not centred on 0 or factuo not on 1")
        if abs(drawn_w - width) > 1e-15 or abs(drawn_l - length) > 1e-15:
            raise KitError(f"{here}: the w or l draw is not centred on the drawn size")
        found.append((sigma_vt * area, sigma_factor * area, sigma_w, sigma_l))
    first, other = found
    if any(abs(a - b) > 1e-9 * max(abs(a), 1e-30) for a, b in zip(first, other)):
        raise KitError(f"{here}: delvto and factuo are not of the form A / sqrt(W L), "
                       f"or w and l not of a fixed sigma")

    mos = Mos(device=device, a_vt=first[0], a_beta=first[1], sigma_w=first[2],
              sigma_l=first[3], library=library)
    if not (0 < mos.a_vt < 1e-7 and 0 <= mos.a_beta < 1e-7
            and 0 <= mos.sigma_w < 1e-7 and 0 <= mos.sigma_l < 1e-7):
        raise KitError(f"{here}: A_VT {mos.a_vt} V m or another mismatch figure out of range")
    return mos
