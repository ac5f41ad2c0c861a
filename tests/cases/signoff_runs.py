"""Folders shaped like a signoff run, for the tests of char/measured.py."""

import json

GDS = b"a stand-in GDS"
CDL = b"* a stand-in CDL\n"


def write(folder, values="row,where,value,unit,netlist\nc2m_skew,tt,12.5,ps,layout\nc2m_skew,ss,21.0,ps,layout\n",
          logs=None, report=None):
    """A run folder with report.json, spec/values.csv and bench logs {bench/point: text}; returns the project root."""
    import hashlib
    root = folder / "project"
    (root / "build" / "gds").mkdir(parents=True)
    (root / "cells" / "eph_c2m_x1").mkdir(parents=True)
    (root / "build" / "gds" / "eph_c2m_x1.gds").write_bytes(GDS)
    (root / "cells" / "eph_c2m_x1" / "eph_c2m_x1.cdl").write_bytes(CDL)
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    inputs = {"build/gds/eph_c2m_x1.gds": hashlib.sha256(GDS).hexdigest(), "cells/eph_c2m_x1/eph_c2m_x1.cdl": hashlib.sha256(CDL).hexdigest()}
    (run / "report.json").write_text(report if report is not None else json.dumps({"version": "1.6c", "verdict": "OPEN", "inputs": inputs}))
    (run / "spec" / "values.csv").write_text(values)
    for place, text in (logs or {}).items():
        (run / "spec" / place).mkdir(parents=True)
        (run / "spec" / place / "run.log").write_text(text)
    return root, run
