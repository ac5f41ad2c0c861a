"""Time logs and run folders of studies/ci_times.py, as its wrappers and signoff leave them."""

import json
from pathlib import Path


def line(depth, place, tool, job, start, wall, user, system, code=0):
    return "\t".join(str(word) for word in (depth, place, tool, job, start, wall, user, system, code)) + "\n"


def run_folder(root, seconds=None):
    """A signoff run folder with a report and one fault whose build ran in a copy."""
    out = Path(root) / "build" / "signoff" / "eph"
    (out / "faults" / "tail_cut").mkdir(parents=True)
    (out / "faults" / "tail_cut" / "build.log.cmd").write_text("cd /var/tmp/signoff-abc123/main && bash -eo pipefail -c 'make cells'\n")
    (out / "faults" / "clean-1a2b3c4d.log.cmd").write_text("cd /var/tmp/signoff-def456/main && bash -eo pipefail -c 'make test-gds'\n")
    checks = {name: {"seconds": value} for name, value in (seconds or {"spec": 300.0, "drc": 40.0}).items()}
    (out / "report.json").write_text(json.dumps({"checks": checks}))
    return out


def log(out):
    """One whole run and one record of each kind of place, with the times of a nested tool that must not count."""
    return "".join([
        line("whole", out.parent.parent.parent, "signoff", "run", 100.0, 600.0, 500.0, 20.0),
        line(0, out / "spec" / "m2c" / "tt", "stdbuf", f"{out}/spec/m2c/tt/run.sp", 110.0, 40.0, 38.0, 1.0),
        line(0, out / "spec" / "m2c" / "ss", "stdbuf", f"{out}/spec/m2c/ss/run.sp", 120.0, 50.0, 47.0, 1.0),
        line(0, out / "spec" / "bias" / "tt", "bash", "python3 benches/bias.py", 130.0, 30.0, 28.0, 1.0),
        line(1, out / "spec" / "bias" / "tt", "ngspice", "start8.sp", 131.0, 20.0, 19.0, 0.5),
        line(0, out / "models" / "eph_inv_x1" / "tt", "stdbuf", f"{out}/models/eph_inv_x1/tt/logic.sp", 140.0, 5.0, 4.0, 0.0),
        line(0, out / "models" / "eph_inv_x1" / "tt", "stdbuf", f"{out}/models/eph_inv_x1/tt/arcs1-0.sp", 141.0, 6.0, 5.0, 0.0),
        line(0, out / "models" / "eph_inv_x1" / "tt", "vvp", "bench.vvp", 142.0, 1.0, 0.5, 0.0),
        line(0, "/var/tmp/signoff-abc123/main", "bash", "make cells", 200.0, 10.0, 9.0, 1.0),
        line(0, "/var/tmp/signoff-def456/main", "bash", "make test-gds", 210.0, 4.0, 3.0, 0.5),
        line(0, out / "faults" / "tail_cut" / "run" / "spec" / "c2m" / "tt", "stdbuf", "run.sp", 220.0, 8.0, 7.0, 0.0),
        line(0, out / "drc", "klayout", "-b", 150.0, 30.0, 50.0, 2.0),
    ])
