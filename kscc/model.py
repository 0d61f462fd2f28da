"""The command bench `model` (signoff/kumselfcapcal.toml): the Verilog-A channel model at one corner.

    python3 -m kscc.model all    # signoff runs it once a corner, from the project's root, with SIGNOFF_*
    python3 -m kscc.model calib  # `make calib`: steps 1 and 2 with the 12 % on A only

In $SIGNOFF_DIR, at the corner that signoff set (SIGNOFF_HEADER: the kit's corner, SIGNOFF_NETLIST: the
leaf cells, drv_out extracted):
  1. params/       the block simulations and the fit (kscc.modelfit) -> model_params.spice
  2. cal_a/, cal_b/ the model channel (benches/model/channel.sp, model/*.va) calibrating with the product
                   logic kscc_cal in d_cosim, the 12 % mismatch on electrode A, then on B
  3. fixed_model/  the model at the fixed mid code s_a = 16, r_b = 8 (others 0), 12 % on A
     fixed_tr/     the transistor channel at the same codes (benches/model/fixed_tr.sp), as CI simulates
                   it: every block a schematic but drv_out, which is its extracted layout
  4. cal_model/, cal_tr/  the same pair at the codes that the model's calibration ended on in cal_a/
The transistor run at the mid code starts first and runs beside steps 1 and 2; the one at the calibrated
codes starts when cal_a/ ends (each simulation one ngspice thread, at most three at once).

Prints, in the units of the rows: cut_db (the worse side; rows model_cut, model_cut_stretch),
cal_time_ms (the later side; row model_cal_time), agree_pct (|model - transistors| / transistors, the
differential 150 kHz amplitude at the fixed code; row model_agree), agree_cal_pct (the same at the
calibrated codes; row model_agree_cal); and, as own figures, each side's cut, time and codes and the
amplitudes. A simulation that fails, or a record that is missing or garbled, exits non-zero with a
message: never a figure.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import modelfit, post

ROOT = Path(__file__).resolve().parents[1]
MODEL_DECKS = Path("benches/model")
# the fixed mid code of the agreement figure (specification: a fixed mid code with the mismatched panel)
FIXED_CODES = {"sa": 16, "sb": 0, "ra": 0, "rb": 8}
CODE_NAMES = ("sa", "sb", "ra", "rb")
OSDI = ["panel", "drv", "pir", "ca", "magdet", "comp"]


def _ngspice(args, cwd: Path, env):
    """ngspice -b in cwd, its output in cwd/run.log; a non-zero exit or an error line raises."""
    with open(cwd / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", *args], cwd=cwd, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    bad = modelfit.log_errors((cwd / "run.log").read_text(errors="replace"))
    if rc != 0 or bad:
        raise RuntimeError(f"ngspice in {cwd} failed (exit {rc}): {'; '.join(bad[:3]) or 'see run.log'}")


def code_params(codes):
    return " ".join(f"{n}={int(codes[n])}" for n in CODE_NAMES)


def _start_transistor(root: Path, folder: Path, env, codes):
    """Writes the transistor deck (the corner's header, the leaf cells, the fixed-code body) and the codes
    as over.spice (read after the deck: the last .param wins), and starts it."""
    folder.mkdir(parents=True)
    body = (root / MODEL_DECKS / "fixed_tr.sp").read_text().replace("{ROOT}", str(root))
    title, rest = body.split("\n", 1)
    deck = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{rest}")
    (folder / "fixed_tr.sp").write_text(deck)
    (folder / "over.spice").write_text(f".param {code_params(codes)}\n")
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "fixed_tr.sp", "over.spice"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT), log


def _finish_transistor(run, folder: Path):
    """Waits for a transistor run; its exit code or an error line in its log raises."""
    proc, log = run
    rc = proc.wait()
    log.close()
    bad = modelfit.log_errors((folder / "run.log").read_text(errors="replace"))
    if rc != 0 or bad:
        raise RuntimeError(f"the transistor channel in {folder.name}/ failed (exit {rc}): "
                           f"{'; '.join(bad[:3]) or 'see run.log'}")


def setup_run(folder: Path, deck: str, params_text: str, over: str):
    """A model run's folder: a copy of benches/model/DECK, the parameters as model_params.spice, the run's
    own .param lines as over.spice (read after the deck: the last .param wins) and osdi/, a link to the
    compiled modules (the decks' pre_osdi lines read osdi/NAME.osdi); returns the ngspice arguments."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / MODEL_DECKS / deck, folder / deck)
    (folder / "model_params.spice").write_text(params_text)
    (folder / "over.spice").write_text(over)
    link = folder / "osdi"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build" / "model")
    return [deck, "over.spice"]


def _model_run(folder: Path, deck: str, params: Path, over: str, env):
    _ngspice(setup_run(folder, deck, params.read_text(), over), folder, env)


def agreement(amp_model, amp_tr):
    """|model - transistors| / transistors in %, for two amplitudes (V); a transistor amplitude that is not
    positive raises."""
    if not amp_tr > 0:
        raise ValueError(f"transistor amplitude {amp_tr!r} V: nothing to compare with")
    return 100 * abs(amp_model - amp_tr) / amp_tr


def main(parts):
    if parts not in ("all", "calib"):
        raise ValueError(f"parts {parts!r}: all or calib")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    env = dict(os.environ, ROOT=str(ROOT))
    for name in OSDI:
        if not (ROOT / "build/model" / f"{name}.osdi").exists():
            raise RuntimeError(f"build/model/{name}.osdi is missing: `make model` builds it")
    for sub in ("params", "cal_a", "cal_b", "fixed_model", "fixed_tr", "cal_model", "cal_tr"):
        shutil.rmtree(out / sub, ignore_errors=True)
    sides = (("a", 1), ("b", 2)) if parts == "all" else (("a", 1),)

    runs = {}
    try:
        if parts == "all":
            runs["fixed_tr"] = _start_transistor(ROOT, out / "fixed_tr", env, FIXED_CODES)
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        params, _, _ = modelfit.extract(Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                                        Path(os.environ["SIGNOFF_NETLIST"]).resolve(), out, corner,
                                        note=lambda s: print(s, file=sys.stderr))
        modelfit.write_params(out / "model_params.spice", params, corner)
        for k in modelfit.ALL_NAMES:
            print(f"* parameter {k} {params[k]:.6g}")
        vddl = os.environ.get("SIGNOFF_VDDL", "1.2")
        cal = {}
        for side, heavy in sides:
            _model_run(out / f"cal_{side}", "channel.sp", out / "model_params.spice",
                       f".param heavy={heavy} vddl={vddl}\n", env)
            cal[side] = post.calib_figures(out / f"cal_{side}")
            if side == "a" and parts == "all":
                cal_codes = {n: cal["a"]["code_" + n] for n in CODE_NAMES}
                runs["cal_tr"] = _start_transistor(ROOT, out / "cal_tr", env, cal_codes)
        if parts == "all":
            amp_model = {}
            for sub, codes in (("fixed_model", FIXED_CODES), ("cal_model", cal_codes)):
                _model_run(out / sub, "fixed.sp", out / "model_params.spice",
                           f".param vddl={vddl} heavy=1 {code_params(codes)}\n", env)
                amp_model[sub] = post.fixed_amplitude(out / sub)
    finally:
        for sub, run in runs.items():
            run[0].wait()
            run[1].close()
    for sub in runs:
        _finish_transistor(runs[sub], out / sub)

    for side, _ in sides:
        c = cal[side]
        print(f"offset_before_{side}_v = {c['offset_before_v']:.6g}")
        print(f"offset_{side}_v = {c['offset_peak_v']:.6g}")
        print(f"cut_{side}_db = {c['cut_db']:.6g}")
        print(f"touch_ratio_{side} = {c['touch_ratio']:.6g}")
        print(f"cal_time_{side}_ms = {c['cal_time_ms']:.6g}")
        for n in CODE_NAMES:
            print(f"code_{side}_{n} = {c['code_' + n]:d}")
    post.emit("cut_db", min(c["cut_db"] for c in cal.values()))
    post.emit("cal_time_ms", max(c["cal_time_ms"] for c in cal.values()))
    if parts == "all":
        amp_tr = post.fixed_amplitude(out / "fixed_tr")
        amp_cal_tr = post.fixed_amplitude(out / "cal_tr")
        post.emit("amp_model_v", amp_model["fixed_model"])
        post.emit("amp_tr_v", amp_tr)
        post.emit("agree_pct", agreement(amp_model["fixed_model"], amp_tr))
        post.emit("amp_cal_model_v", amp_model["cal_model"])
        post.emit("amp_cal_tr_v", amp_cal_tr)
        post.emit("agree_cal_pct", agreement(amp_model["cal_model"], amp_cal_tr))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "all")
    except (RuntimeError, ValueError, KeyError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
