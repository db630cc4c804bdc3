# Devices of each cell: name, type, drain, gate, source. Bodies go to vss (NMOS) or the cell's well pin (PMOS).

ELS_SA_PORTS = ("sll", "slr", "sae", "saeb", "acc", "accb", "preb", "oeb", "q", "qb", "vddh", "vnw", "vss")

ELS_SA = (
    # latch pair, the input devices
    ("mnl", "nmos", "outl", "outr", "foot"),
    ("mnr", "nmos", "outr", "outl", "foot"),
    ("mpl", "pmos", "outl", "outr", "head"),
    ("mpr", "pmos", "outr", "outl", "head"),

    # head and foot switches
    ("mhead", "pmos", "head", "saeb", "vddh"),
    ("mfoot", "nmos", "foot", "sae", "vss"),

    # access transmission gates, on their own enables
    ("mtnl", "nmos", "outl", "acc", "sll"),
    ("mtnr", "nmos", "outr", "acc", "slr"),
    ("mtpl", "pmos", "outl", "accb", "sll"),
    ("mtpr", "pmos", "outr", "accb", "slr"),

    # latch-node preset to the high rail
    ("mprl", "pmos", "outl", "preb", "vddh"),
    ("mprr", "pmos", "outr", "preb", "vddh"),

    # dynamic inverters, enabled by oeb
    ("mdenl", "pmos", "enl", "oeb", "vddh"),
    ("mdpl", "pmos", "outlb", "outl", "enl"),
    ("mdnl", "nmos", "outlb", "outl", "vss"),
    ("mdenr", "pmos", "enr", "oeb", "vddh"),
    ("mdpr", "pmos", "outrb", "outr", "enr"),
    ("mdnr", "nmos", "outrb", "outr", "vss"),

    # static inverters, outlb drives q and outrb drives qb
    ("mspl", "pmos", "q", "outlb", "vddh"),
    ("msnl", "nmos", "q", "outlb", "vss"),
    ("mspr", "pmos", "qb", "outrb", "vddh"),
    ("msnr", "nmos", "qb", "outrb", "vss"),
)

ELS_SA_WELL = "vnw"

BITCELL_PORTS = ("bl", "blb", "wl", "vddh", "vnw", "vss")

BITCELL = (
    ("mpgl", "nmos", "bl", "wl", "q"),
    ("mpgr", "nmos", "blb", "wl", "qb"),
    ("mpdl", "nmos", "q", "qb", "vss"),
    ("mpdr", "nmos", "qb", "q", "vss"),
    ("mpul", "pmos", "q", "qb", "vddh"),
    ("mpur", "pmos", "qb", "q", "vddh"),
)

BITCELL_WELL = "vnw"


def bitcell_nets(row):
    """Nets of the bitcell in a given row of the flat column: its storage nodes are q<row> and qb<row>."""
    nets = {port: port for port in BITCELL_PORTS}
    nets.update({"wl": f"wl[{row}]", "q": f"q{row}", "qb": f"qb{row}"})
    return nets

COLUMN_ROWS = 16

COLUMN_PORTS = ("bl", "blb", *(f"wl[{row}]" for row in range(COLUMN_ROWS)), "pchb", "vddh", "vddl", "vnw", "vss")

COLUMN_PRECHARGE = (
    ("mpchl", "pmos", "bl", "pchb", "vddl"),
    ("mpchr", "pmos", "blb", "pchb", "vddl"),
    ("mpeq", "pmos", "bl", "pchb", "blb"),
)

# The preset lifts the bitlines above VDDL during a read, so no PMOS well of the column may sit on VDDL
COLUMN_WELL = "vnw"

# Stored value 1 keeps bl at VDDL and pulls blb down, so slr falls, outr falls, outrb rises and qb falls.
TRUTH_TABLE = (
    # stored bit, bitline that falls, output that falls, q after the sense
    (1, "blb", "qb", 1),
    (0, "bl", "q", 0),
)
