import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# Put the repository first on the path so that a bare `pytest` finds the package too.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import margin, rules, spice, template  # noqa: E402

TABLE = ROOT / "itasc" / "rules.py"


def set_value(text, name, value):
    """The table's text with the value of one rule replaced by the source text value."""
    pattern = re.compile(r'^(\s*"%s": \()[^,]+,' % re.escape(name), re.MULTILINE)
    edited, count = pattern.subn(lambda match: match.group(1) + value + ",", text)
    assert count == 1, f"{name} is in the table {count} times"
    return edited


def with_width(device, width):
    """A CDL edit that sets the W of one device's line, whatever it is now."""
    def edit(text):
        edited, count = re.subn(rf"(?m)^({device}\s.*\bW=)\S+", rf"\g<1>{width}", text)
        assert count == 1, device
        return edited
    return edit


@pytest.fixture(scope="session")
def committed():
    """The template from the committed table."""
    return template.make(rules.load())


@pytest.fixture
def table_copy(tmp_path):
    """Write the table's text, after edit, to a fresh file and return its path."""
    numbers = itertools.count()

    def write(edit=lambda text: text):
        text = TABLE.read_text()
        edited = edit(text)
        path = tmp_path / f"rules_{next(numbers)}.py"
        path.write_text(edited)
        return path

    return write


@pytest.fixture
def rules_with(table_copy):
    """Rules loaded from a copy of the table with one value changed, e.g. ("poly.space", "0.25")."""

    def load(name, value):
        return rules.load(table_copy(lambda text: set_value(text, name, value)))

    return load


# stand-in ngspice and sign-off

@pytest.fixture
def spinit(tmp_path, monkeypatch):
    """A stand-in spinit in tmp_path for every run."""
    path = tmp_path / "spinit"
    path.write_text("* spinit\n")
    monkeypatch.setattr(spice, "SPINIT", path)
    return path


# ngspice copies each file the deck writes from here, if it is there
FAKE_NGSPICE = """#!/bin/sh
for name in $(sed -n -e 's/^wrdata \\([^ ]*\\) .*/\\1/p' -e 's/.*> *\\([^ ]*\\)$/\\1/p' deck.sp); do
    if [ -f "{prepared}/$name" ]; then cp "{prepared}/$name" .; fi
done
exit {code}
"""


class SignoffBench:
    """A stand-in sign-off environment and ngspice, with the outputs that ngspice is to leave."""

    def __init__(self, root, monkeypatch, capsys, corner, vdd, temp, netlist):
        self.root, self.monkeypatch, self.capsys = root, monkeypatch, capsys
        self.prepared = root / "prepared"
        self.prepared.mkdir()
        header = root / "header.spice"
        header.write_text("* models\n")
        self.environ = {
            "SIGNOFF_CORNER": corner,
            "SIGNOFF_VDD": str(vdd),
            "SIGNOFF_TEMP": temp,
            "SIGNOFF_DIR": str(root / "run"),
            "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist),
        }
        for name, value in self.environ.items():
            monkeypatch.setenv(name, value)
        self.ngspice(0)

    def ngspice(self, code):
        folder = self.root / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(FAKE_NGSPICE.format(prepared=self.prepared, code=code))
        script.chmod(0o755)
        self.monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    def run(self, *argv):
        code = margin.main(list(argv))
        out, err = self.capsys.readouterr()
        return code, out, err

    def fails(self, message, *argv):
        """Run margin with argv and check that it exits 1 with message in its error and prints no figure."""
        code, out, err = self.run(*argv)
        assert code == 1
        assert err.startswith("error: ") and message in err
        no_figure(out)

    def deck(self, *folders):
        return (self.root / "run" / Path(*folders) / "deck.sp").read_text()


@pytest.fixture
def signoff_bench(tmp_path, monkeypatch, capsys, spinit):
    """Make a SignoffBench in tmp_path at a corner, e.g. ("tt_25C_1v80", 1.8, "25", netlist)."""
    def make(corner, vdd, temp, netlist):
        return SignoffBench(tmp_path, monkeypatch, capsys, corner, vdd, temp, netlist)
    return make


def figures(out):
    """{name: value} of the figures a bench printed."""
    return dict(re.findall(r"^(\S+) = (\S+)$", out, re.MULTILINE))


def no_figure(out):
    assert not [line for line in out.splitlines() if not line.startswith("note:")]


@pytest.fixture(scope="session")
def extracted_dcvs(tmp_path_factory):
    """{cell: netlist} of the xor2 and the ao21 as sign-off extracts them from the built GDS, with wire
    resistance."""
    cells = ("itasc_dcvs_xor2_1", "itasc_dcvs_ao21_1")
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH, so the cells can't be extracted")
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/itasc.toml", *cells, "--to", str(folder),
                             "--out", str(folder / "logs")], cwd=ROOT, capture_output=True, text=True)
    paths = {cell: folder / f"{cell}.spice" for cell in cells}
    assert result.returncode == 0 and all(path.is_file() for path in paths.values()), \
        result.stdout + result.stderr
    return paths


@pytest.fixture(scope="session")
def extracted_xor2(extracted_dcvs):
    return extracted_dcvs["itasc_dcvs_xor2_1"]
