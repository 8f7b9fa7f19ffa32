"""`ut qa`: the project's template deck (decks/qa.lydrc) on built cells."""
from .runners import klayout_batch
from .tech import GDS, ROOT, UtError, known_cells


def qa(gds_files=None):
    """Run the deck; prints its per-cell lines; returns (ok, output)."""
    files = gds_files or [GDS / f"{c}.gds" for c in known_cells()]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise UtError(f"not built: {', '.join(missing)} (run `ut build --all`)")
    p = klayout_batch(ROOT / "decks" / "qa.lydrc",
                      {"tech": ROOT / "tech" / "template.yaml", "gds": ",".join(map(str, files))}, mode="-b")
    out = p.stdout + p.stderr
    if "qa:" not in p.stdout:
        raise UtError(f"qa deck did not run:\n{out}")
    return p.returncode == 0, out
