from pathlib import Path

import pytest

from stela.spice import netlist
from stela.spice.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFXTP_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]

FAKE_EXTRACTED = f"""\
* {DFXTP}, small stand-in for an extracted netlist
.subckt {DFXTP} CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 Q VGND 1.2f
.ends {DFXTP}
"""


def write_fake(directory, text=FAKE_EXTRACTED):
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{DFXTP}.spice"
    path.write_text(text)
    return path


# Cutting from the kit

def test_cut_dfxtp_from_kit():
    kit = netlist.kit_spice_path()
    text = netlist.cut_subckt(kit, DFXTP)
    lines = text.splitlines()

    assert lines[0].split() == [".subckt", DFXTP] + DFXTP_PORTS
    assert lines[-1].split()[0] == ".ends"
    assert netlist.subckt_ports(text) == DFXTP_PORTS
    assert text in kit.read_text()


def test_ports_follow_continuation_lines():
    text = netlist.cut_subckt(netlist.kit_spice_path(), "sky130_fd_sc_hd__sdfbbn_1")
    assert netlist.subckt_ports(text)[-3:] == ["VPWR", "Q", "Q_N"]


def test_missing_cell_raises():
    with pytest.raises(NetlistError, match="no .subckt sky130_fd_sc_hd__nosuchcell_1"):
        netlist.cut_subckt(netlist.kit_spice_path(), "sky130_fd_sc_hd__nosuchcell_1")


def test_cell_name_prefix_is_not_a_match():
    with pytest.raises(NetlistError, match="no .subckt"):
        netlist.cut_subckt(netlist.kit_spice_path(), "sky130_fd_sc_hd__dfxtp")


# Missing kit

def test_missing_spice_file_raises(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.cut_subckt(tmp_path / "absent.spice", DFXTP)


def test_wrong_kit_name_raises():
    with pytest.raises(NetlistError, match="nokit"):
        netlist.kit_spice_path(kit="nokit")


def test_pdk_root_without_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.kit_spice_path()


def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT"):
        netlist.kit_spice_path()


# Garbled files

@pytest.mark.parametrize("case, message", [
    ("no_ends.spice", "has no .ends"),
    ("next_subckt.spice", "no .ends before the next .subckt"),
    ("wrong_ends.spice", "closed by .ends sky130_fd_sc_hd__inv_1"),
    ("twice.spice", "2 times"),
])
def test_garbled_file_raises(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.cut_subckt(CASES / case, DFXTP)


def test_ports_of_text_without_subckt_raise():
    with pytest.raises(NetlistError, match="does not begin with a .subckt"):
        netlist.subckt_ports("X0 Q D VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n")


# Plain netlist

def test_write_plain(tmp_path):
    kit = netlist.kit_spice_path()
    path, digest = netlist.write_plain(DFXTP, out_dir=tmp_path / "plain")

    assert path == tmp_path / "plain" / f"{DFXTP}.spice"
    header, body = path.read_text().split("\n", 1)
    assert header == f"* {DFXTP} cut from {kit}"
    assert body == netlist.cut_subckt(kit, DFXTP)
    assert digest == netlist.file_sha256(path)
    assert netlist.recorded_sha256(path) == digest


def test_write_plain_missing_cell_writes_nothing(tmp_path):
    with pytest.raises(NetlistError):
        netlist.write_plain("sky130_fd_sc_hd__nosuchcell_1", out_dir=tmp_path)
    assert list(tmp_path.iterdir()) == []


# Extracted netlist

def test_copy_extracted_records_hash(tmp_path):
    source = write_fake(tmp_path / "extracted")
    path, digest = netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")

    assert path.read_text() == FAKE_EXTRACTED
    assert digest == netlist.file_sha256(source)
    assert (tmp_path / "netlists" / f"{DFXTP}.sha256").read_text() == f"{digest}  {DFXTP}.spice\n"
    assert netlist.check_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists") == digest


def test_check_extracted_raises_after_source_changes(tmp_path):
    source = write_fake(tmp_path / "extracted")
    netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")

    source.write_text(FAKE_EXTRACTED.replace("1.2f", "1.3f"))
    with pytest.raises(NetlistError, match="stale"):
        netlist.check_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")


def test_check_extracted_raises_after_copy_changes(tmp_path):
    write_fake(tmp_path / "extracted")
    path, _ = netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")

    path.write_text(FAKE_EXTRACTED.replace("1.2f", "1.3f"))
    with pytest.raises(NetlistError, match="no longer matches"):
        netlist.check_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")


def test_check_extracted_without_record_raises(tmp_path):
    write_fake(tmp_path / "extracted")
    path, _ = netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")

    path.with_suffix(".sha256").unlink()
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.check_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")


def test_check_extracted_garbled_record_raises(tmp_path):
    write_fake(tmp_path / "extracted")
    path, digest = netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")

    path.with_suffix(".sha256").write_text(digest[:-1] + "\n")
    with pytest.raises(NetlistError, match="not a sha256sum line"):
        netlist.check_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")


def test_copy_extracted_missing_source_names_file(tmp_path):
    with pytest.raises(NetlistError, match=f"{DFXTP}.spice does not exist"):
        netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")


def test_copy_extracted_port_order_mismatch_raises(tmp_path):
    swapped = FAKE_EXTRACTED.replace("CLK D VGND", "D CLK VGND")
    write_fake(tmp_path / "extracted", swapped)
    with pytest.raises(NetlistError, match="differ from the kit order"):
        netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")
    assert not (tmp_path / "netlists").exists()


def test_copy_extracted_without_ends_raises(tmp_path):
    write_fake(tmp_path / "extracted", FAKE_EXTRACTED.replace(f".ends {DFXTP}\n", ""))
    with pytest.raises(NetlistError, match="has no .ends"):
        netlist.copy_extracted(DFXTP, source_dir=tmp_path / "extracted", out_dir=tmp_path / "netlists")


# Variant paths

def test_netlist_path():
    assert netlist.netlist_path("plain", DFXTP) == Path("build/plain/netlists") / f"{DFXTP}.spice"
    assert netlist.netlist_path("extracted", DFXTP) == Path("build/extracted/netlists") / f"{DFXTP}.spice"


@pytest.mark.parametrize("variant", ["layout", "Plain", ""])
def test_unknown_variant_raises(variant):
    with pytest.raises(NetlistError, match="unknown netlist variant"):
        netlist.netlist_path(variant, DFXTP)
