"""The RTL files in the order the simulators compile them."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = "span_pkg.sv"


def rtl_sources(root=ROOT):
    """rtl/*.sv by name, with the package first, since Icarus compiles a package before its users."""
    files = sorted((Path(root) / "rtl").glob("*.sv"))
    package = [path for path in files if path.name == PACKAGE]
    if not package:
        raise FileNotFoundError(f"rtl/{PACKAGE} is missing")
    return package + [path for path in files if path.name != PACKAGE]
