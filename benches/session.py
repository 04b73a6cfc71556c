"""One ngspice process driven line by line, for benches that decide as they go."""

import os
import re
import subprocess
from pathlib import Path

from brovtmeas import MeasureError, read_values
from brovtmeas.netlist import Netlist, flat_whole

ROOT = Path(__file__).resolve().parents[1]
MARK = "@@brovt-done"
# an operating point reached past dynamic gmin stepping leaves the session with inflated junction leakage,
# which once produced a false state at 1.1 V, so such a fallback fails the bench
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|singular matrix"
                   r"|stepping failed|transient op|source stepping|true gmin", re.I)


def fixture(trim_sources=True):
    """The bench fixture with the trim pins on sources that the session can alter."""
    text = (ROOT / "benches/fixture.spice").read_text()
    if trim_sources:
        pins = "\n".join(f"vtrim{bit} trimsrc{bit} 0 0\nrtrim{bit} trim{bit} trimsrc{bit} 1k" for bit in range(5))
        text = re.sub(r"(?m)^rtrim[hl]\d .*\n", "", text) + "\n* trim pins through 1 kohm from sources set per code\n" + pins + "\n"
    return text


def models(header=None):
    """The given model lines, or the corner's own header from signoff."""
    return header or f'.include "{os.environ["SIGNOFF_HEADER"]}"'


def upper_levels():
    """cells/core.spice and cells/brovt.spice, less any level that the bench netlist already holds (an extracted
    core), and neither once it holds brovt itself (one extraction of the whole)."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    held = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if "brovt" in held:
        return []
    return [ROOT / f"cells/{name}.spice" for name in ("core", "brovt") if name not in held]


def inner_net(path):
    """An inner net of brovt named as in the schematic (xstart.sx) as the bench netlist names it: xdut.xstart.sx,
    or xdut.xstart_sx once brovt is one flat extraction."""
    flat = flat_whole(Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    return "xdut." + (path.replace(".", "_") if flat else path)


def netlist_text(body):
    """The whole bench netlist as one text, for benches that find devices by connectivity."""
    files = [Path(os.environ["SIGNOFF_NETLIST"])] + upper_levels()
    return "\n".join([file.read_text() for file in files] + [body])


def deck(title, body, header=None):
    return "\n".join([f"* {title}", models(header), f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                      *(f'.include "{file}"' for file in upper_levels()), body, ".end", ""])


class Session:
    def __init__(self, text, name):
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.path = folder / f"{name}.sp"
        self.path.write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(self.path)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send("")

    def send(self, commands):
        """Run the commands and return their output, failing on any ngspice error."""
        self.process.stdin.write(f"{commands}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasureError(f"ngspice ended early; see {self.path.with_suffix('.log')}")
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        if errors := [line.strip() for line in lines if ERROR.search(line)]:
            raise MeasureError(f"ngspice: {errors[0]}")
        return "".join(lines)

    def values(self, commands, names):
        return read_values(self.send(commands), required=names)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(60)
        self.log.close()


def set_code(code):
    return "\n".join(f"alter vtrim{bit} dc = {((code >> bit) & 1) * float(os.environ['SIGNOFF_VDD'])}" for bit in range(5))
