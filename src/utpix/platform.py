"""`ut platform`: the Utpix flow platform, GENERATED into build/platform/ from committed
sources: the kit's sg13g2_tech.lef (metal stack), views/lef/utpix_tech.lef (SITE) and
views/lef/utpix.lef, views/lib/utpix_typ.lib, the cell GDS of build/gds, the hand CDLs of
cells/, and the Tcl rendered from flow/platform/*.j2 with the numbers of tech/template.yaml
(tracks, rail width, tap pitch). The kit files a tool needs at run time (its layer map and
KLayout tech, its RCX rules from the ORFS platform) are copied in, never committed.

Before writing anything it checks the LEF against the GDS (utpix.lef.check_lef): a pin
that is not on its Metal1 shape stops the flow here, before placement and routing."""
import re
import shutil
from pathlib import Path

import jinja2

from .lef import check_lef
from .tech import BUILD, GDS, ROOT, UtError, cdl, known_cells, pdk_root, sizing, template

FLOW = ROOT / "flow"
PLATFORM = BUILD / "platform"
VIEWS_LEF = ROOT / "views" / "lef"
LIB = ROOT / "views" / "lib" / "utpix_typ.lib"


def orfs_platform():
    """The kit's ORFS platform folder (read for reference; its RCX rules are copied)."""
    import os
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return home / "platforms" / "ihp-sg13g2"


def family_cells(fam):
    return [c for c in known_cells() if sizing(c).get("family") == fam]


def roles():
    """Which cells the flow places itself and which it never lets synthesis use."""
    t = template()
    tap = t["tap"]["cell"]
    fill = sorted(family_cells("fill"), key=lambda c: -int(c.rsplit("_", 1)[1]))
    decap = family_cells("decap")
    ties = {sizing(c).get("tie"): c for c in family_cells("tie")}
    # Pass-gate cells drive their output from an input pin: NLDM tables made with ideal
    # input ramps cannot see the driver, so synthesis must not chain them; they are
    # instantiated by hand (and by the adder maps) only.
    passgate = [c for c in known_cells() if sizing(c).get("unbuffered_inputs")]
    return {"tap": tap, "fill": fill, "decap": decap,
            "tiehi": f"{ties['hi']} Y", "tielo": f"{ties['lo']} Y", "buf": "ut_buf_2 A X",
            # Tap, fill and decap are physical only; tie cells are placed by hilomap.
            "dont_use": [tap, *fill, *decap, ties["hi"], ties["lo"], *passgate]}


def _render(name, **kw):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(FLOW / "platform"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(name).render(**kw)


def adder_map():
    """flow/adder_map.v if the library has the full adder it instantiates, else ""."""
    m = FLOW / "adder_map.v"
    cell = next(iter(set(re.findall(r"^\s*(ut_\w+)\s", m.read_text(), re.M))))
    return str(m) if cell in known_cells() else ""


def generate(out=PLATFORM, lef=VIEWS_LEF / "utpix.lef", gds_dir=GDS, check=True):
    """Write the platform into `out`; returns its path. UtError if the LEF disagrees
    with the GDS (before any file is written) or a source is missing."""
    out, gds_dir, lef = Path(out), Path(gds_dir), Path(lef)
    cells = known_cells()
    missing = [c for c in cells if not (gds_dir / f"{c}.gds").exists()]
    if missing:
        raise UtError(f"no layout for {', '.join(missing)} in {gds_dir}: run `ut build --all` first")
    if check:
        errors = check_lef(lef, gds_dir=gds_dir, cells=cells)
        if errors:
            raise UtError("LEF-vs-GDS check failed, not placing or routing with this LEF:\n  "
                          + "\n  ".join(errors))
    t = template()
    kit_lef = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    kit_kl = pdk_root() / "libs.tech" / "klayout" / "tech"
    rcx = orfs_platform() / "rcx_patterns.rules"
    for src in (kit_lef, kit_kl / "sg13g2.lyt", kit_kl / "sg13g2.map", rcx, LIB):
        if not src.exists():
            raise UtError(f"platform source missing: {src}")
    shutil.rmtree(out, ignore_errors=True)
    for d in ("lef", "lib", "gds", "cdl", "klayout", "rcx"):
        (out / d).mkdir(parents=True)
    shutil.copy(kit_lef, out / "lef" / "sg13g2_tech.lef")
    shutil.copy(VIEWS_LEF / "utpix_tech.lef", out / "lef" / "utpix_tech.lef")
    shutil.copy(lef, out / "lef" / "utpix.lef")
    shutil.copy(LIB, out / "lib" / "utpix_typ.lib")
    for c in cells:
        shutil.copy(gds_dir / f"{c}.gds", out / "gds" / f"{c}.gds")
    (out / "cdl" / "utpix.cdl").write_text(
        "* Utpix: the hand-written cell CDLs (cells/*/CELL.cdl), concatenated by `ut platform`.\n"
        + "".join(cdl(c).read_text() + "\n" for c in cells))
    shutil.copy(kit_kl / "sg13g2.lyt", out / "klayout" / "sg13g2.lyt")
    shutil.copy(kit_kl / "sg13g2.map", out / "klayout" / "sg13g2.map")
    shutil.copy(rcx, out / "rcx" / "rcx_patterns.rules")

    r = roles()
    site, tr = t["site"], t["tracks"]
    pitch = round(t["tap"]["pitch_sites"] * site["width"], 3)
    (out / "config.tcl").write_text(_render(
        "config.tcl.j2", dir=out.resolve(), site=site["name"], site_w=site["width"],
        row_h=site["height"], tap=r["tap"], tap_pitch=pitch, fill=r["fill"],
        tiehi=r["tiehi"], tielo=r["tielo"], buf=r["buf"], dont_use=r["dont_use"],
        rail_width=t["rail"]["width"], adder_map=adder_map()))
    (out / "make_tracks.tcl").write_text(_render(
        "make_tracks.tcl.j2", x_off=tr["x_offset"], x_pitch=tr["x_pitch"],
        y_off=tr["y_offset"], y_pitch=tr["y_pitch"]))
    # Metal4 straps 1.6 um wide every 40 sites (19.2 um) from 6 sites: at least two in a
    # 48 um core, clear of the 0.48 Metal4 tracks' use for signals between them.
    (out / "pdn.tcl").write_text(_render(
        "pdn.tcl.j2", rail_width=t["rail"]["width"], strap_width=1.6,
        strap_pitch=round(40 * site["width"], 3), strap_offset=round(6 * site["width"], 3)))
    (out / "tapcell.tcl").write_text(_render(
        "tapcell.tcl.j2", tap=r["tap"], tap_pitch=pitch, pitch_sites=t["tap"]["pitch_sites"],
        site_w=site["width"]))
    return out


KIT_PLATFORM = BUILD / "platform-sg13g2"
KIT_DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]  # as ORFS
KIT_FILL = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"]       # as ORFS


def generate_kit(out=KIT_PLATFORM):
    """The kit's sg13g2_stdcell as a platform for the same flow scripts: its LEF and typ
    Liberty, the SAME routing tracks as ours (make_tracks.tcl: Metal1 0.42 from 0.21,
    which also fits the kit's 3.78 rows, Metal2 0.48 from 0), the same PDN with the kit's
    0.44 followpins, no tap cells (the kit's cells are tapped inside)."""
    out = Path(out)
    t = template()
    ref = pdk_root() / "libs.ref" / "sg13g2_stdcell"
    srcs = {"tech_lef": ref / "lef" / "sg13g2_tech.lef", "sc_lef": ref / "lef" / "sg13g2_stdcell.lef",
            "lib": ref / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", "rcx": orfs_platform() / "rcx_patterns.rules",
            "cdl": ref / "cdl" / "sg13g2_stdcell.cdl"}
    for src in srcs.values():
        if not src.exists():
            raise UtError(f"kit platform source missing: {src}")
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    tr = t["tracks"]
    (out / "config.tcl").write_text(_render("kit_config.tcl.j2", dir=out.resolve(), fill=KIT_FILL,
                                            dont_use=KIT_DONT_USE, **{k: str(v) for k, v in srcs.items()}))
    (out / "make_tracks.tcl").write_text(_render(
        "make_tracks.tcl.j2", x_off=tr["x_offset"], x_pitch=tr["x_pitch"], y_off=tr["y_offset"], y_pitch=tr["y_pitch"]))
    (out / "pdn.tcl").write_text(_render("pdn.tcl.j2", rail_width=0.44, strap_width=1.6,
                                         strap_pitch=round(40 * 0.48, 3), strap_offset=round(6 * 0.48, 3)))
    (out / "tapcell.tcl").write_text("# sg13g2_stdcell cells carry their own well ties: no tap cells.\n")
    return out


def platform_verb(args=None):
    out = generate()
    print("LEF-vs-GDS: 0 errors")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0
