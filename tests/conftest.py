"""Shared test fixtures."""

from pathlib import Path

import pytest

from plisk import layout

LAYOUT_CASES = Path(__file__).parent / "cases" / "layout"


@pytest.fixture(scope="session")
def built_buffer(tmp_path_factory):
    """GDS and LEF of plk_cmlbuf_1, built once from the committed test netlist."""
    out = tmp_path_factory.mktemp("buffer")
    print(f"building plk_cmlbuf_1 into {out}", flush=True)
    return layout.build("plk_cmlbuf_1", LAYOUT_CASES / "plk_cmlbuf_1.spice", out)
