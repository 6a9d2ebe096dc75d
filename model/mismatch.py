import argparse
import hashlib
import re
import sys

import numpy as np

# Devices that take a threshold draw: each side of every CML pair, and the detector's comparator pair.
# The DAC switches of cml_dcc and the enables are fully switched, so their threshold does not matter.
PAIRS = {
    "cml_latch": ["Nd1", "Nd2", "Nx1", "Nx2", "Nc1", "Nc2"],
    "cml_mux2": ["Na1", "Na2", "Nb1", "Nb2", "Nc1", "Nc2"],
    "seldrv": ["Na1", "Na2", "Nb1", "Nb2", "Nc1", "Nc2", "Np1", "Np2"],
    "cml_clkbuf": ["N1", "N2"],
    "cml_dcc": ["N1", "N2", "N3", "N4"],
    "cml2cmos": ["N1", "N2"],
    "drv_unit": ["Nsw1", "Nsw2"],
    "duty_det": ["Npair_a", "Npair_b"],
}

TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\S+")


class MismatchError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Physical lines joined at '+' continuations, as (first physical line, joined text, raw text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            first, joined, original = lines[-1]
            lines[-1] = (first, joined + " " + raw[1:], original + "\n" + raw)
        else:
            lines.append((number, raw, raw))
    return lines


def strip_comment(line):
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


def is_parameter(token):
    return "=" in token


class Netlist:
    """Subcircuit definitions and top-level lines of one deck, in their original order."""

    def __init__(self, text):
        self.items = []          # ("line", raw, code) or ("subckt", name)
        self.subckts = {}        # lower name -> {"name", "head", "body": [(raw, code)]}
        current = None
        control = False
        for number, joined, raw in logical_lines(text):
            code = strip_comment(joined)
            word = code.split()[0].lower() if code.split() else ""
            if code.lstrip().startswith("*"):
                word = ""
            if control:
                control = word != ".endc"
                self._add(current, raw, "")
                continue
            if word == ".control":
                control = True
                self._add(current, raw, "")
            elif word == ".subckt":
                if current is not None:
                    raise MismatchError(f"line {number}: .subckt inside {current['name']}")
                fields = code.split()
                if len(fields) < 2:
                    raise MismatchError(f"line {number}: .subckt without a name")
                current = {"name": fields[1], "head": raw, "body": [], "end": None}
            elif word == ".ends":
                if current is None:
                    raise MismatchError(f"line {number}: .ends outside a subcircuit")
                current["end"] = raw
                key = current["name"].lower()
                if key in self.subckts:
                    raise MismatchError(f"subcircuit {current['name']} is defined twice")
                self.subckts[key] = current
                self.items.append(("subckt", key))
                current = None
            else:
                self._add(current, raw, code)
        if current is not None:
            raise MismatchError(f"subcircuit {current['name']} has no .ends")

    def _add(self, current, raw, code):
        if current is None:
            self.items.append(("line", raw, code))
        else:
            current["body"].append((raw, code))


def instance(code):
    """(name, subcircuit, tokens, index of the subcircuit token) of an X line, or None."""
    if not code or code[0] not in "xX":
        return None
    tokens = TOKEN.findall(code)
    positional = [index for index, token in enumerate(tokens) if not is_parameter(token)]
    if len(positional) < 2:
        raise MismatchError(f"instance line without a subcircuit: {code}")
    where = positional[-1]
    return tokens[0], tokens[where], tokens, where


# DRAWS

def draw_mv(seed, key, sigma_mv):
    """Normal draw for one device, fixed by the seed and the device's instance path alone."""
    digest = hashlib.sha256(f"{seed}/{key}".encode()).digest()
    generator = np.random.default_rng(int.from_bytes(digest[:8], "little"))
    return float(sigma_mv * generator.standard_normal())


def with_delvtrand(code, volts):
    tokens = TOKEN.findall(code)
    value = f"{volts:.6e}"
    for index, token in enumerate(tokens):
        name, _, expression = token.partition("=")
        if name.lower() == "delvtrand":
            expression = expression.strip()
            if expression.startswith("{") and expression.endswith("}"):
                expression = expression[1:-1]
            tokens[index] = f"delvtrand={{({expression})+({value})}}"
            return " ".join(tokens)
    return " ".join(tokens + [f"delvtrand={value}"])


# UNIQUIFY

class Mismatch:
    def __init__(self, netlist, seed, sigma_mv, offsets=None, pairs=PAIRS):
        self.netlist = netlist
        self.seed = seed
        self.sigma_mv = sigma_mv
        self.offsets = {key.lower(): value for key, value in (offsets or {}).items()}
        self.pairs = {cell.lower(): [device.lower() for device in devices] for cell, devices in pairs.items()}
        self.draws = []          # (instance path, device, mV)
        self.copies = []         # generated subcircuit text
        self.used_offsets = set()
        self._holds = {}
        for cell, devices in self.pairs.items():
            if cell not in netlist.subckts:
                continue
            present = {strip_comment(code).split()[0].lower() for _, code in netlist.subckts[cell]["body"]
                       if code and code[0] in "nN"}
            missing = [device for device in devices if device not in present]
            if missing:
                raise MismatchError(f"{cell} has no device {', '.join(missing)}, so its pairs cannot be drawn")

    def holds(self, name):
        """True when a subcircuit or one below it has pair devices."""
        name = name.lower()
        if name not in self._holds:
            self._holds[name] = False
            definition = self.netlist.subckts.get(name)
            if definition is not None:
                found = name in self.pairs
                for _, code in definition["body"]:
                    found = found or (instance(code) is not None and self.holds(instance(code)[1]))
                self._holds[name] = found
        return self._holds[name]

    def copy(self, name, path):
        """Writes a copy of a subcircuit for one instance path and returns its name."""
        definition = self.netlist.subckts[name.lower()]
        unique = f"{definition['name']}__{path.replace('.', '_')}"
        devices = self.pairs.get(name.lower(), [])
        body = []
        for raw, code in definition["body"]:
            found = instance(code)
            device = code.split()[0].lower() if code and code[0] in "nN" else None
            if found is not None and self.holds(found[1]):
                body.append(self.rename(found, f"{path}.{found[0].lower()}"))
            elif device in devices:
                key = f"{path}.{device}"
                value = draw_mv(self.seed, key, self.sigma_mv)
                forced = self.offsets.get(key, 0.0)
                if key in self.offsets:
                    self.used_offsets.add(key)
                self.draws.append((path, device, value + forced))
                body.append(with_delvtrand(code, (value + forced) * 1e-3))
            else:
                body.append(raw)
        head = re.sub(r"(?i)^(\s*\.subckt\s+)\S+", lambda match: match.group(1) + unique, definition["head"])
        self.copies.append("\n".join([head, *body, f".ends {unique}"]))
        return unique

    def rename(self, found, path):
        name, subckt, tokens, where = found
        tokens = list(tokens)
        tokens[where] = self.copy(subckt, path)
        return " ".join(tokens)

    def text(self):
        lines = []
        for item in self.netlist.items:
            if item[0] == "subckt":
                definition = self.netlist.subckts[item[1]]
                lines += [definition["head"], *(raw for raw, _ in definition["body"]), definition["end"]]
                continue
            _, raw, code = item
            found = instance(code)
            if found is not None and self.holds(found[1]):
                lines.append(self.rename(found, found[0].lower()))
            elif code.split() and code.split()[0].lower() == ".end":
                lines += self.copies
                self.copies = []
                lines.append(raw)
            else:
                lines.append(raw)
        lines += self.copies
        unused = set(self.offsets) - self.used_offsets
        if unused:
            raise MismatchError(f"forced offset on {', '.join(sorted(unused))}, which is no pair device of this deck")
        return "\n".join(lines) + "\n"


def apply(text, seed, sigma_mv, offsets=None):
    """Deck text with a threshold draw on every pair device, and the list of draws."""
    mismatch = Mismatch(Netlist(text), seed, sigma_mv, offsets)
    result = mismatch.text()
    return result, mismatch.draws


# COMMAND

def parse_offset(text):
    key, _, value = text.partition("=")
    try:
        return key.strip(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"offset '{text}' is not PATH.DEVICE=MV") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.mismatch",
                                     description="Writes a deck with a threshold draw on every pair device.")
    parser.add_argument("files", nargs="+", help="deck parts, read in order as one deck")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--sigma-mv", type=float, required=True)
    parser.add_argument("--offset", type=parse_offset, action="append", default=[],
                        help="PATH.DEVICE=MV added to that device's draw")
    parser.add_argument("--out", required=True)
    parser.add_argument("--draws", help="writes path, device and mV of every draw")
    args = parser.parse_args(argv)

    try:
        if args.sigma_mv < 0:
            raise MismatchError("sigma must not be negative")
        parts = []
        for path in args.files:
            try:
                with open(path) as handle:
                    parts.append(handle.read())
            except OSError as error:
                raise MismatchError(f"cannot read {path}: {error.strerror}") from None
        text, draws = apply("\n".join(parts), args.seed, args.sigma_mv, dict(args.offset))
        if not draws:
            raise MismatchError("the deck holds no pair device, so nothing was drawn")
        with open(args.out, "w") as handle:
            handle.write(text)
        if args.draws:
            with open(args.draws, "w") as handle:
                handle.writelines(f"{path} {device} {value:.4f}\n" for path, device, value in draws)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    values = np.array([value for _, _, value in draws])
    print(f"mismatch_devices = {len(values)}")
    print(f"vt_sigma_mv = {args.sigma_mv:g}")
    print(f"drawn_sigma_mv = {values.std():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
