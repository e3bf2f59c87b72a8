"""The committed block tables (tests/cases/blocks_<corner>.json, the model bench's block runs,
`python3 benches/model.py --write-case`) against the files they came from: each table records
the SHA-256 of every circuit the block decks read, the bench scripts that build and measure
them and the corner table (benches/asrota_bench/provenance.py); a table whose files have
changed since fails here and must be written again.  Also the record's own checks on copies:
a changed, missing, added or renamed file is seen, a garbled record fails."""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from asrota_bench import provenance  # noqa: E402

CORNERS = ("tt_0p70_25c", "ss_0p665_100c", "ff_0p735_0c")


@pytest.mark.parametrize("corner", CORNERS)
def test_block_table_matches_its_sources(corner):
    path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    table = json.loads(path.read_text())
    assert table["run"]["corner"] == corner and table["params"]["corner"] == corner
    record = table.get("sources")
    assert record is not None, f"{path.name} records no source digest: write it again"
    assert sorted(record["files"]) == provenance.table_sources()
    changed = provenance.stale(record)
    assert not changed, (f"{path.name} came from other versions of {', '.join(changed)}: "
                         "write it again (python3 benches/model.py --write-case --wires 1 "
                         f"--corners {corner})")


def _copy(tmp_path):
    """The table's source files copied under tmp_path, and their record."""
    for name in provenance.table_sources():
        dest = tmp_path / name
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, dest)
    return provenance.sources(tmp_path)


def test_sources_lists_the_circuits_and_benches():
    names = provenance.table_sources()
    for want in ("circuits/dco_stage.sp", "circuits/div16.sp", "circuits/bbpd.sp",
                 "circuits/dco_ring.sp", "benches/model.py", "benches/asrota_bench/blocks.py",
                 "benches/asrota_bench/supply.py", "signoff/asrota.limits.toml"):
        assert want in names, want
    assert names == sorted(set(names))


def test_a_changed_or_missing_file_is_seen(tmp_path):
    record = _copy(tmp_path)
    assert provenance.stale(record, tmp_path) == []
    div16 = tmp_path / "circuits" / "div16.sp"
    text = div16.read_text()
    # a comment line or a blank line is no change of the circuit: the table stands
    div16.write_text("* one more comment\n\n" + text + "* and one at the end\n")
    assert provenance.stale(record, tmp_path) == []
    # a changed size is: nfin=1 -> nfin=2 on the first device line that has nfin=1
    lines = text.splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if not ln.startswith("*") and "nfin=1 " in ln)
    lines[k] = lines[k].replace("nfin=1 ", "nfin=2 ", 1)
    div16.write_text("".join(lines))
    assert provenance.stale(record, tmp_path) == ["circuits/div16.sp"]
    # a comment added to a bench script is a change (scripts are hashed whole)
    model = tmp_path / "benches" / "model.py"
    model.write_text(model.read_text() + "# a comment\n")
    assert provenance.stale(record, tmp_path) == ["benches/model.py", "circuits/div16.sp"]
    (tmp_path / "benches" / "model.py").unlink()
    assert provenance.stale(record, tmp_path) == ["benches/model.py", "circuits/div16.sp"]
    with pytest.raises(provenance.ProvenanceError, match="missing"):
        provenance.sources(tmp_path)


def test_a_source_added_or_dropped_is_seen(tmp_path):
    record = _copy(tmp_path)
    files = dict(record["files"])
    files["circuits/extra.sp"] = files.pop("circuits/phmux.sp")    # renamed in the record
    renamed = {"files": files, "sha256": provenance.combined(files)}
    assert renamed["sha256"] != record["sha256"]
    assert provenance.stale(renamed, tmp_path) == ["circuits/extra.sp", "circuits/phmux.sp"]


def test_a_garbled_record_fails(tmp_path):
    record = _copy(tmp_path)
    for bad in (None, {}, {"files": record["files"]}, {"sha256": record["sha256"]},
                {"files": [1, 2], "sha256": record["sha256"]}):
        with pytest.raises(provenance.ProvenanceError):
            provenance.stale(bad, tmp_path)
    edited = {"files": dict(record["files"]), "sha256": record["sha256"]}
    edited["files"]["circuits/div16.sp"] = "0" * 64        # a hash edited by hand
    with pytest.raises(provenance.ProvenanceError, match="its own"):
        provenance.stale(edited, tmp_path)
