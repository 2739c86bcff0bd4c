"""Cell netlists for the plain and extracted variants."""

import hashlib
import os
import re
import shutil
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
VARIANTS = ("plain", "extracted")


class NetlistError(Exception):
    pass


def kit_spice_path(kit=KIT, library=LIBRARY):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit SPICE file cannot be found")
    path = Path(root) / kit / "libs.ref" / library / "spice" / f"{library}.spice"
    if not path.is_file():
        raise NetlistError(f"kit SPICE file {path} does not exist")
    return path


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"SPICE file {path} does not exist")

    # Keep the line endings so the cut text is byte for byte the kit's own.
    with open(path, newline="") as handle:
        return handle.read().splitlines(keepends=True)


def _card(line):
    return line.strip().split()


def cut_subckt(spice_path, cell):
    lines = _read_lines(spice_path)

    starts = [
        index for index, line in enumerate(lines)
        if len(_card(line)) > 1 and _card(line)[0].lower() == ".subckt" and _card(line)[1] == cell
    ]
    if not starts:
        raise NetlistError(f"{spice_path} has no .subckt {cell}")
    if len(starts) > 1:
        raise NetlistError(f"{spice_path} defines .subckt {cell} {len(starts)} times")

    # Stop at the first .ends, and refuse a nested or unterminated definition.
    start = starts[0]
    for index in range(start + 1, len(lines)):
        card = _card(lines[index])
        if not card:
            continue
        keyword = card[0].lower()
        if keyword == ".subckt":
            raise NetlistError(f"{spice_path}: .subckt {cell} has no .ends before the next .subckt")
        if keyword == ".ends":
            if len(card) > 1 and card[1] != cell:
                raise NetlistError(f"{spice_path}: .subckt {cell} is closed by .ends {card[1]}")
            return "".join(lines[start:index + 1])
    raise NetlistError(f"{spice_path}: .subckt {cell} has no .ends")


def subckt_ports(text):
    # Join the .subckt card with its continuation lines
    lines = text.splitlines()
    if not lines or not lines[0].strip().lower().startswith(".subckt"):
        raise NetlistError("text does not begin with a .subckt card")
    card = lines[0].split()
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        card += line[1:].split()

    ports = [word for word in card[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f".subckt {card[1] if len(card) > 1 else ''} has no ports")
    return ports


def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _record(netlist, digest):
    record = netlist.with_suffix(".sha256")
    record.write_text(f"{digest}  {netlist.name}\n")
    return record


def recorded_sha256(netlist):
    record = Path(netlist).with_suffix(".sha256")
    if not record.is_file():
        raise NetlistError(f"hash record {record} does not exist")
    fields = record.read_text().split()
    if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{64}", fields[0]) or fields[1] != Path(netlist).name:
        raise NetlistError(f"hash record {record} is not a sha256sum line for {Path(netlist).name}")
    return fields[0]


def write_plain(cell, out_dir="build/plain/netlists", spice_path=None):
    source = Path(spice_path) if spice_path is not None else kit_spice_path()
    text = cut_subckt(source, cell)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.spice"
    with open(path, "w", newline="") as handle:
        handle.write(f"* {cell} cut from {source}\n")
        handle.write(text)

    digest = file_sha256(path)
    _record(path, digest)
    return path, digest


def copy_extracted(cell, source_dir="build/extracted", out_dir="build/extracted/netlists", kit_path=None):
    source = Path(source_dir) / f"{cell}.spice"
    if not source.is_file():
        raise NetlistError(f"extracted netlist {source} does not exist (run signoff extract signoff/stela.toml {cell})")

    # Extraction may reorder ports, and the testbench wires them by position.
    kit = Path(kit_path) if kit_path is not None else kit_spice_path()
    extracted_ports = subckt_ports(cut_subckt(source, cell))
    kit_ports = subckt_ports(cut_subckt(kit, cell))
    if extracted_ports != kit_ports:
        raise NetlistError(
            f"{source}: ports {' '.join(extracted_ports)} differ from the kit order {' '.join(kit_ports)}"
        )

    digest = file_sha256(source)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.spice"
    shutil.copyfile(source, path)
    if file_sha256(path) != digest:
        raise NetlistError(f"copy {path} does not match {source}")

    _record(path, digest)
    return path, digest


def check_extracted(cell, source_dir="build/extracted", out_dir="build/extracted/netlists"):
    source = Path(source_dir) / f"{cell}.spice"
    path = Path(out_dir) / f"{cell}.spice"
    if not source.is_file():
        raise NetlistError(f"extracted netlist {source} does not exist")
    if not path.is_file():
        raise NetlistError(f"copied netlist {path} does not exist")

    recorded = recorded_sha256(path)
    if file_sha256(source) != recorded:
        raise NetlistError(f"{path} is stale: {source} changed after it was copied")
    if file_sha256(path) != recorded:
        raise NetlistError(f"{path} no longer matches its hash record")
    return recorded


def netlist_path(variant, cell, build_dir="build"):
    if variant not in VARIANTS:
        raise NetlistError(f"unknown netlist variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    return Path(build_dir) / variant / "netlists" / f"{cell}.spice"
