"""The ngspice runner: decks from jinja2 templates (src/utpix/benches/), the kit's
.spiceinit beside each deck (with num_threads=1; parallelism comes from processes),
the corner's model section, voltage and temperature, many decks in parallel, and the
.measure results parsed. An ngspice error becomes a SpiceError naming the deck."""
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import jinja2
import yaml

from .runners import pmap
from .tech import ROOT, UtError, pdk_root

BENCHES = Path(__file__).parent / "benches"
FATAL = re.compile(r"^\s*(error|fatal)\b|unable to find|could not find|aborted|unknown subckt", re.I)
MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class SpiceError(UtError):
    pass


@lru_cache
def corners():
    return yaml.safe_load((ROOT / "tech" / "corners.yaml").read_text())


def corner(name):
    c = corners()
    if name not in c:
        raise UtError(f"unknown corner '{name}'. Corners: {', '.join(c)}", code=2)
    return dict(c[name], name=name)


def render(template, **ctx):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(template).render(**ctx)


def _spiceinit(d):
    src = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (d / ".spiceinit").write_text(src + "\nset num_threads=1\n")


def run(deck, text):
    """Write `text` to `deck` (a .sp path), run ngspice in batch; returns {measure: value}.
    A measure that could not be taken is absent from the dict (ngspice reports it failed)."""
    deck = Path(deck)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    _spiceinit(deck.parent)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root().parent))
    log = deck.with_suffix(".log")
    p = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", deck.name], cwd=deck.parent,
                       env=env, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    out = log.read_text()
    bad = [l for l in out.splitlines() if FATAL.search(l) and "measure" not in l.lower()]
    if p.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck}: {'; '.join(bad[:3]) or 'exit ' + str(p.returncode)} (log {log})")
    return {k.lower(): float(v) for k, v in MEAS.findall(out)}


def run_many(jobs):
    """[(deck path, text)] in parallel processes; returns their measure dicts."""
    return pmap(lambda j: run(*j), jobs)
