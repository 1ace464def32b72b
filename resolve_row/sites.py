import argparse
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/")
KIT_LEF = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
TECH_LEF = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# kit flip-flop and stage count that each synchroniser replaces
CHAINS = {
    "rr_sync2_1": ("sky130_fd_sc_hd__dfxtp_1", 2),
    "rr_sync2r_1": ("sky130_fd_sc_hd__dfrtp_1", 2),
    "rr_sync3_1": ("sky130_fd_sc_hd__dfxtp_1", 3),
    "rr_sync2_c2_1": ("sky130_fd_sc_hd__dfxtp_1", 2),
    "rr_sync2s_1": ("sky130_fd_sc_hd__dfstp_1", 2),
    "rr_sync3r_1": ("sky130_fd_sc_hd__dfrtp_1", 3),
    "rr_sync2r_2": ("sky130_fd_sc_hd__dfrtp_2", 2),
}

NUMBER = r"(\d+(?:\.\d+)?)"
SIZE = re.compile(rf"SIZE\s+{NUMBER}\s+BY\s+{NUMBER}\s*;")
SITE_STATEMENT = re.compile(r"SITE\s+(\S+)\s*;")


class SitesError(Exception):
    pass


def lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SitesError(f"{path}: {error}") from None
    return [line.split("#", 1)[0].strip() for line in text.splitlines()]


def block(path, keyword, name):
    """The lines between KEYWORD NAME and END NAME, which must occur exactly once."""
    body = lines(path)
    starts = [index for index, line in enumerate(body) if line.split() == [keyword, name]]
    if not starts:
        raise SitesError(f"{path}: no {keyword} {name}")
    if len(starts) > 1:
        raise SitesError(f"{path}: {keyword} {name} occurs {len(starts)} times")
    for index in range(starts[0] + 1, len(body)):
        if body[index].split() == ["END", name]:
            return body[starts[0] + 1:index]
    raise SitesError(f"{path}: {keyword} {name} has no END {name}")


def macros(path):
    return [line.split()[1] for line in lines(path) if len(line.split()) == 2 and line.split()[0] == "MACRO"]


def statement(path, owner, body, keyword, pattern):
    found = [line for line in body if line.split() and line.split()[0] == keyword]
    if not found:
        raise SitesError(f"{path}: {owner} has no {keyword}")
    if len(found) > 1:
        raise SitesError(f"{path}: {owner} has {len(found)} {keyword} statements")
    match = pattern.fullmatch(found[0])
    if match is None:
        raise SitesError(f"{path}: {owner} has an unreadable {keyword} ({found[0]})")
    return match.groups()


def size(path, keyword, name):
    """Width and height in um of a MACRO or SITE, as exact decimals."""
    width, height = statement(path, f"{keyword} {name}", block(path, keyword, name), "SIZE", SIZE)
    width, height = Decimal(width), Decimal(height)
    if width <= 0 or height <= 0:
        raise SitesError(f"{path}: {keyword} {name} has an empty SIZE")
    return width, height


def pins(path, macro):
    return {line.split()[1] for line in block(path, "MACRO", macro) if len(line.split()) == 2 and line.split()[0] == "PIN"}


def subcircuits(path):
    """Ports of every subcircuit of a SPICE netlist, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SitesError(f"{path}: {error}") from None
    found = {}
    for card in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def check_netlist(path, lefs):
    """The netlist's cell must be one of those measured, with the pins of its LEF as ports."""
    found = subcircuits(path)
    measured = [cell for cell in lefs if cell in found]
    if not measured:
        raise SitesError(f"{path}: no subcircuit of {', '.join(lefs)} (it holds {', '.join(found) or 'none'})")
    for cell in measured:
        if set(found[cell]) != pins(lefs[cell], cell):
            raise SitesError(f"{path}: the ports of {cell} ({' '.join(found[cell])}) are not the pins of "
                             f"{lefs[cell]} ({' '.join(sorted(pins(lefs[cell], cell)))})")


def site_of(path, macro):
    return statement(path, f"MACRO {macro}", block(path, "MACRO", macro), "SITE", SITE_STATEMENT)[0]


def count(path, macro, site, site_size):
    """Sites that a macro spans, which must be a whole number, in a row of the site's height."""
    width, height = size(path, "MACRO", macro)
    named = site_of(path, macro)
    if named != site:
        raise SitesError(f"{path}: {macro} stands on SITE {named}, not {site}")
    if height != site_size[1]:
        raise SitesError(f"{path}: {macro} is {height} um high, its row {site_size[1]} um")
    sites, rest = divmod(width, site_size[0])
    if rest:
        raise SitesError(f"{path}: {macro} is {width} um wide, {width / site_size[0]:.3f} sites of {site_size[0]} um")
    return int(sites)


def figures(cell_lefs, kit_lef=KIT_LEF, tech_lef=TECH_LEF, netlist=None):
    result = {}
    lefs = {}
    for path in cell_lefs:
        found = macros(path)
        if len(found) != 1:
            raise SitesError(f"{path}: {len(found)} macros where one cell was expected")
        cell = found[0]
        if cell not in CHAINS:
            raise SitesError(f"{path}: {cell} replaces no chain of kit flip-flops")
        if f"{cell}_sites" in result:
            raise SitesError(f"{path}: a second LEF of {cell}")
        lefs[cell] = path
        flop, stages = CHAINS[cell]

        # site of the kit's flip-flop, sized by the technology LEF
        site = site_of(kit_lef, flop)
        site_size = size(tech_lef, "SITE", site)

        own = count(path, cell, site, site_size)
        chain = stages * count(kit_lef, flop, site, site_size)
        result[f"{cell}_sites"] = own
        result[f"{cell}_chain_sites"] = chain
        result[f"{cell}_saved"] = chain - own
        result[f"{cell}_ratio"] = own / chain

    if netlist is not None:
        check_netlist(netlist, lefs)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.sites",
                                     description="Sites of each synchroniser against the chain of kit flip-flops it replaces.")
    parser.add_argument("lef", nargs="+", help="built LEF of one synchroniser")
    parser.add_argument("--kit-lef", default=KIT_LEF, help="cell LEF of the kit")
    parser.add_argument("--tech-lef", default=TECH_LEF, help="technology LEF of the kit, for the site")
    parser.add_argument("--netlist", help="extracted netlist whose cell must be one of those measured")
    args = parser.parse_args(argv)
    try:
        result = figures(args.lef, args.kit_lef, args.tech_lef, args.netlist)
    except SitesError as error:
        print(f"sites: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
