from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def stubbed_bench(bench, marker, stubs, folder):
    """Writes a copy of a Tcl bench into folder with stubs placed ahead of its marker, and returns its path.

    The copy sources the project's spice.tcl by its full path, because it no longer sits in benches/.
    """
    text = bench.read_text()
    if marker not in text or not text.startswith("source "):
        pytest.fail(f"{bench.relative_to(ROOT)} has changed shape: no leading source line or no {marker.strip()!r}")
    rest = text.split("\n", 1)[1]
    script = folder / bench.name
    script.write_text(f"source {ROOT / 'benches' / 'spice.tcl'}\n" + rest.replace(marker, stubs + marker, 1))
    return script
