"""Runs of one whole-filter deck, each in its own ngspice, side by side in one command bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402
import figures  # noqa: E402


def simulate(run, template, runs, vectors, includes=()):
    """Each named run of the template, filled in with its own placeholders and the kit cells that the
    deck and the named includes need, as {name: (time, columns)}. Every run writes $OUTPUT; any
    failure fails them all."""
    kit = agreement.kit_cells(run, [template, *includes])

    def one(name):
        deck = run.write(f"{template.stem}_{name}.sp", template.read_text())
        output = f"{name}.dat"
        run.simulate(deck, [output], {"KIT_CELLS": str(kit), "OUTPUT": output, **runs[name]})
        return figures.read_wrdata(run.folder / output, vectors)

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(one, name) for name in runs}
        return {name: future.result() for name, future in futures.items()}
