"""Runs decks in ngspice, one thread per run, each worker in its own folder."""

import os
import queue
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import setup


class RunError(Exception):
    pass


def run_all(decks, folder, workers, label="char"):
    """{deck name: printed text}. Raises RunError for the first run that fails. label starts each progress line."""
    folder = Path(folder)
    free = queue.Queue()
    for number in range(workers):
        place = folder / f"worker{number}"
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(setup.spiceinit())
        free.put(place)
    done, lock, started = [0], threading.Lock(), time.monotonic()
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": "", "PDK": "ihp-sg13g2"}

    def one(deck):
        place = free.get()
        begun = time.monotonic()
        try:
            (place / f"{deck.name}.sp").write_text(deck.text)
            result = subprocess.run(["ngspice", "-b", f"{deck.name}.sp"], cwd=place, env=environment,
                                    capture_output=True, text=True)
            (place / f"{deck.name}.out").write_text(result.stdout + result.stderr)
        finally:
            free.put(place)
        if result.returncode != 0 or "error" in result.stderr.lower():
            raise RunError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {place / (deck.name + '.out')}")
        with lock:
            done[0] += 1
            print(f"{label}: {done[0]} of {len(decks)} runs done, {deck.name} took {time.monotonic() - begun:.1f} s, "
                  f"{time.monotonic() - started:.0f} s in all", flush=True)
        return deck.name, result.stdout

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, decks))
