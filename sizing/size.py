"""First-cut sizes of the LNA and its noise figure against the gm boost, from the gm/ID tables."""

import math
import sys
from pathlib import Path

import numpy as np

from sizing import kept, kit
from sizing.gmid import COLUMNS

T0 = 290.0
RS = 50.0
CENTRE = 1.3e9
TOP = 1.8e9
BOOSTS = (1.1, 1.2, 1.3, 1.4, 1.5)

PAIR_LENGTH = 0.15
FINGER = 2.0
PAIR_GM = 12e-3
PAIR_GM_ID = 14.0
REPLICA_RATIO = 16
DROP_TYPICAL = 0.7
DROP_HOT = 0.8
DRAIN_BUDGET = 80e-15
CAP_HIGH = 1.12
FOLLOWER_LENGTH = 0.15
FOLLOWER_CURRENT = 40e-6
SINK_LENGTH = 0.5
SINK_CURRENT = 20e-6
FOLLOWER_SHARE = 0.2
MIM_DENSITY = 2e-15
SHEET = 325.0
FOLLOWER_GAIN = 0.8


class TableError(Exception):
    pass


# table access

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"gm/ID table {path} is missing; run python3 -m sizing.gmid first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path} is empty")
    names = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise TableError(f"{path} lacks the column {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(names):
            raise TableError(f"{path}: data line {number} has {len(words)} fields, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TableError(f"{path}: data line {number} has a value that is not a number") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if len(data) == 0 or not np.all(np.isfinite(data)):
        raise TableError(f"{path} has no data or a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    table["path"] = path
    return table


def length_rows(table, length):
    chosen = np.isclose(table["l_um"], length)
    if not chosen.any():
        raise TableError(f"{table['path']} has no rows at L = {length} um")
    order = np.argsort(table["vgs_v"][chosen])
    rows = {name: table[name][chosen][order] for name in COLUMNS}
    rows["path"] = table["path"]
    rows["length"] = length
    return rows


def _interpolate(rows, key, target, label):
    if not key[0] <= target <= key[-1]:
        raise TableError(f"{rows['path']} at L = {rows['length']} um does not reach {label}")
    point = {name: float(np.interp(target, key, rows[name])) for name in COLUMNS}

    # currents run exponentially in weak inversion, so they are interpolated on a log scale
    for name in ("id_a", "id_w_ua_per_um"):
        point[name] = float(np.exp(np.interp(target, key, np.log(rows[name]))))
    point["path"] = rows["path"]
    return point


def at_gm_id(rows, gm_id):
    """Operating point at a gm/ID on the strong-inversion side of the peak."""
    peak = int(np.argmax(rows["gm_id_per_v"]))
    key = rows["gm_id_per_v"][peak:][::-1]
    side = {name: rows[name][peak:][::-1] for name in COLUMNS}
    side.update(path=rows["path"], length=rows["length"])
    return _interpolate(side, key, gm_id, f"gm/ID = {gm_id}")


def at_density(rows, id_w):
    """Operating point at a current density in uA/um."""
    return _interpolate(rows, np.log(rows["id_w_ua_per_um"]), math.log(id_w), f"{id_w} uA/um")


def source(point):
    folder = Path(point["path"]).parent.name
    return (f"{folder}/{Path(point['path']).name} L {point['l_um']:g}: |VGS| {point['vgs_v']:.3f} V,"
            f" gm/ID {point['gm_id_per_v']:.2f}, {point['id_w_ua_per_um']:.2f} uA/um")


# half circuit

def _admittance(gm, rl, c, cp, co, freq, gds, rs):
    # Source node s and drain node d. The cross-coupled gate swings at -vs, so the channel
    # carries gm (vg - vs) = -2 gm vs from drain to source.
    jw = 2j * math.pi * freq
    source_self = jw * (cp + c) + 2 * gm + (1 / rs if rs else 0)
    return np.array([
        [source_self, -jw * c],
        [-jw * c - 2 * gm, 1 / rl + gds + jw * (c + co)],
    ])


def input_admittance(gm, rl, c, cp, freq, gds=0.0, co=0.0):
    matrix = _admittance(gm, rl, c, cp, co, freq, gds, 0.0)
    return 1 / np.linalg.solve(matrix, np.array([1, 0], dtype=complex))[0]


def drain_gain(gm, rl, c, cp, freq, gds=0.0, co=0.0, rs=RS):
    """vd / v_source of the half circuit, with the source resistance."""
    matrix = _admittance(gm, rl, c, cp, co, freq, gds, rs)
    return np.linalg.solve(matrix, np.array([1 / rs, 0], dtype=complex))[1]


def noise_factor(gm, rl, c, cp, freq, gamma, gds=0.0, co=0.0, rs=RS, excess=1.0):
    """Noise factor of the half circuit by nodal analysis.

    excess scales the device and load noise, for a die temperature T against a 290 K
    source (excess = T / 290).
    """
    matrix = _admittance(gm, rl, c, cp, co, freq, gds, rs)
    drive = np.array([[1, 0], [1, -1], [0, 1]], dtype=complex).T
    signal, channel, load = np.abs(np.linalg.solve(matrix, drive)[1]) ** 2
    added = gamma * gm * channel + load / rl
    return 1 + excess * added / (signal / rs)


def noise_factor_eq12(gm, rout, c, cp, freq, gamma, rs=RS):
    """Eq. (12) of Ito, Okada and Matsuzawa, as printed."""
    w = 2 * math.pi * freq
    denominator = 4 * gm**2 + w**2 * c**2
    channel = gamma * gm * (1 + w**2 * cp**2 * rs**2) / (rs * denominator)
    load = ((1 + 2 * gm * rs) ** 2 + w**2 * (c + cp) ** 2 * rs**2) / (rs * rout * denominator)
    return 1 + channel + load


def match_paper(gm, rout, freq, rs=RS):
    """C and CP from eqs. (10) and (9), which drop Co and assume 2 gm Rout >> 1."""
    w = 2 * math.pi * freq
    if 2 * gm * rs < 1:
        raise ValueError(f"gm = {gm * 1e3:.2f} mS is below 1 / (2 RS), so no C can match")
    c = math.sqrt(2 * gm * rs - 1) / (w * rout)
    return c, 2 * c * gm * rout / (1 + w**2 * c**2 * rout**2)


def match(gm, rl, freq, gds=0.0, co=0.0, rs=RS):
    """C and CP that make the half circuit's input exactly RS at freq, with Co on the drain."""
    def excess_conductance(c):
        return input_admittance(gm, rl, c, 0.0, freq, gds, co).real - 1 / rs

    if excess_conductance(0.0) < 0:
        raise ValueError(f"gm = {gm * 1e3:.2f} mS is below 1 / (2 RS), so no C can match")
    grid = np.logspace(-18, -10, 161)
    values = [excess_conductance(c) for c in grid]
    crossing = next((k for k, value in enumerate(values) if value < 0), None)
    if crossing is None:
        raise ValueError("no feedback capacitor up to 100 pF matches")
    low, high = (grid[crossing - 1] if crossing else 0.0), grid[crossing]
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess_conductance(middle) > 0:
            low = middle
        else:
            high = middle
    c = 0.5 * (low + high)
    cp = -input_admittance(gm, rl, c, 0.0, freq, gds, co).imag / (2 * math.pi * freq)
    return c, cp


def boost_row(boost, point, rs=RS, drop=DROP_HOT, budget=DRAIN_BUDGET * CAP_HIGH, kelvin=358.15,
              centre=CENTRE, freq=TOP):
    """One design point of the boost table from the pair's operating point at ss_hot."""
    gm = boost / (2 * rs)
    current = gm / point["gm_id_per_v"]
    width = current * 1e6 / point["id_w_ua_per_um"]
    gds = gm / point["gm_gds"]
    rl = point["gm_id_per_v"] * drop / gm
    co = point["cdb_w_ff_per_um"] * 1e-15 * width + budget
    c, cp = match(gm, rl, centre, gds, co, rs)
    factor = noise_factor(gm, rl, c, cp, freq, point["gamma_1g8"], gds, co, rs, kelvin / T0)
    return dict(boost=boost, gm=gm, current=current, width=width, rl=rl, rout=1 / (1 / rl + gds),
                co=co, c=c, cp=cp, factor=factor, nf_db=10 * math.log10(factor), gamma=point["gamma_1g8"])


def follower_fingers(follower, sink, gain, rs=RS, kelvin=358.15, share=FOLLOWER_SHARE):
    """Follower fingers that keep its own and its sink's noise under share of F - 1."""
    gm_finger = follower["gm_id_per_v"] * FOLLOWER_CURRENT
    gm_sink = sink["gm_id_per_v"] * FOLLOWER_CURRENT
    one = (kelvin / T0) * (follower["gamma_1g8"] * gm_finger + sink["gamma_1g8"] * gm_sink) / (
        gm_finger**2 * rs * abs(gain) ** 2)
    return max(1, math.ceil(one / share)), one


# report

def table_text(headings, rows, left=()):
    widths = [max(len(heading), *(len(row[k]) for row in rows)) for k, heading in enumerate(headings)]

    def line(cells):
        return "  ".join(cell.ljust(width) if k in left else cell.rjust(width)
                         for k, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    return "\n".join([line(headings), line(["-" * width for width in widths])] + [line(row) for row in rows])


def kept_rows(first, point):
    """The first cut beside the kept point, one row a device."""
    return [
        ("M1, M2", f"nfet_01v8 L {first['length']:g}, {first['fingers']} x {first['finger_width']:g} um",
         f"nfet_01v8 L {point['length']:g}, {point['fingers']} x {point['finger_width']:g} um"),
        ("RL", f"{first['rl']:.0f} ohm", f"{point['rl']:.0f} ohm ({point['rl_units']})"),
        ("Cf", f"{first['cf'] * 1e15:.1f} fF", f"{point['cf'] * 1e15:.1f} fF of MIM ({point['cf_units']})"),
        ("CP", f"{first['cp'] * 1e15:.1f} fF", f"{point['cp'] * 1e15:.1f} fF of MIM ({point['cp_units']})"),
    ]


def report(folder):
    folder = Path(folder)
    point = kept.kept_point()

    def rows(corner, device, length):
        return length_rows(read_table(folder / corner / f"{device}.csv"), length)

    hot_kelvin = kit.corner("ss_hot")["temp"] + 273.15

    # pair at tt
    pair_rows = rows("tt", "nfet_01v8", PAIR_LENGTH)
    pair = at_gm_id(pair_rows, PAIR_GM_ID)
    current = PAIR_GM / PAIR_GM_ID
    raw_fingers = current * 1e6 / pair["id_w_ua_per_um"] / FINGER
    fingers = REPLICA_RATIO * max(1, round(raw_fingers / REPLICA_RATIO))
    width = fingers * FINGER
    drawn = at_density(pair_rows, current * 1e6 / width)
    gm = drawn["gm_id_per_v"] * current
    gds = gm / drawn["gm_gds"]

    # load and match at tt
    rl = DROP_TYPICAL / current
    rout = 1 / (1 / rl + gds)
    c, cp = match_paper(gm, rout, CENTRE)
    co_typical = drawn["cdb_w_ff_per_um"] * 1e-15 * width + DRAIN_BUDGET
    c_full, cp_full = match(gm, rl, CENTRE, gds, co_typical)

    # replica
    replica_fingers = fingers // REPLICA_RATIO
    replica_current = current / REPLICA_RATIO

    # boost table at ss_hot
    hot_rows = rows("ss_hot", "nfet_01v8", PAIR_LENGTH)
    pair_hot = at_density(hot_rows, current * 1e6 / width)
    boosts = [boost_row(boost, pair_hot, kelvin=hot_kelvin) for boost in BOOSTS]
    best = min(boosts, key=lambda row: row["factor"])

    # follower and sink, sized for noise at the best boost
    follower = at_density(rows("tt", "nfet_01v8_lvt", FOLLOWER_LENGTH), FOLLOWER_CURRENT * 1e6 / FINGER)
    sink = at_density(rows("tt", "nfet_01v8", SINK_LENGTH), SINK_CURRENT * 1e6 / FINGER)
    follower_hot = at_density(rows("ss_hot", "nfet_01v8_lvt", FOLLOWER_LENGTH), FOLLOWER_CURRENT * 1e6 / FINGER)
    sink_hot = at_density(rows("ss_hot", "nfet_01v8", SINK_LENGTH), SINK_CURRENT * 1e6 / FINGER)
    gain = drain_gain(best["gm"], best["rl"], best["c"], best["cp"], TOP, best["gm"] / pair_hot["gm_gds"],
                      best["co"])
    follower_count, one_finger = follower_fingers(follower_hot, sink_hot, gain, kelvin=hot_kelvin)
    sink_count = follower_count * round(FOLLOWER_CURRENT / SINK_CURRENT)
    follower_gate = follower_count * FINGER * (
        follower["cgd_w_ff_per_um"] + (1 - FOLLOWER_GAIN) * follower["cgs_w_ff_per_um"])

    follower_current = follower_count * FOLLOWER_CURRENT
    sizes = [
        ("M1, M2", f"nfet_01v8 L {PAIR_LENGTH:g}, {fingers} x {FINGER:g} um", f"{current * 1e6:.0f} uA",
         f"{source(drawn)}, gm {gm * 1e3:.2f} mS, gm/gds {drawn['gm_gds']:.1f}, fT {drawn['ft_ghz']:.1f} GHz"),
        ("RL", f"{rl:.0f} ohm, {rl / SHEET:.2f} sq", f"{current * 1e6:.0f} uA",
         f"{DROP_TYPICAL} V drop; Rout = RL || 1/gds = {rout:.0f} ohm"),
        ("C", f"{c * 1e15:.1f} fF, MIM {math.sqrt(c / MIM_DENSITY):.1f} um square", "",
         f"eq. (10) at {CENTRE / 1e9:g} GHz, 2 gm RS = {2 * gm * RS:.3f}, Rout {rout:.0f} ohm"),
        ("CP", f"{cp * 1e15:.0f} fF, MIM {math.sqrt(cp / MIM_DENSITY):.1f} um square", "", "eq. (9), same values"),
        ("C with Co", f"{c_full * 1e15:.1f} fF", "",
         f"exact match of the half circuit with Co = Cdb + {DRAIN_BUDGET * 1e15:.0f} fF = {co_typical * 1e15:.0f} fF"),
        ("CP with Co", f"{cp_full * 1e15:.0f} fF", "", "same"),
        ("replica", f"nfet_01v8 L {PAIR_LENGTH:g}, {replica_fingers} x {FINGER:g} um", f"{replica_current * 1e6:.1f} uA",
         f"1/{REPLICA_RATIO} of M1 at its density, vbcg {drawn['vgs_v']:.3f} V"),
        ("follower", f"nfet_01v8_lvt L {FOLLOWER_LENGTH:g}, {follower_count} x {FINGER:g} um",
         f"{follower_current * 1e6:.0f} uA",
         f"{source(follower)}, VSB 0.7 V, gm {follower['gm_id_per_v'] * follower_current * 1e3:.1f} mS"),
        ("sink", f"nfet_01v8 {sink_count} x {FINGER:g} / {SINK_LENGTH:g} um", f"{follower_current * 1e6:.0f} uA",
         f"{source(sink)}, VDS 1.0 V"),
    ]
    print("First cut at tt, each side (the design's starting point, not the kept point below)")
    print(table_text(("device", "size", "current", "table and operating point"), sizes, left=(0, 1, 3)))
    print(f"gm/ID {PAIR_GM_ID} at {source(pair)} gives {raw_fingers:.1f} fingers for {PAIR_GM * 1e3:g} mS;"
          f" the count is rounded to a multiple of {REPLICA_RATIO} for the replica.")
    print(f"The follower count keeps the follower and sink noise under {FOLLOWER_SHARE} of F - 1 at ss_hot and"
          f" {TOP / 1e9:g} GHz, with a drain gain of {abs(gain):.2f} from the source voltage at b = {best['boost']:g} ({one_finger:.2f} for one finger)."
          f" Its gate load is about {follower_gate:.0f} fF of the {DRAIN_BUDGET * 1e15:.0f} fF drain budget.")
    print()

    first = dict(length=PAIR_LENGTH, fingers=fingers, finger_width=FINGER, rl=rl, cf=c_full, cp=cp_full)
    print("First cut beside the kept point of netlist/lna_cg.spice and netlist/lna_load.spice, each side")
    print(table_text(("device", "first cut", "kept"), kept_rows(first, point), left=(0, 1, 2)))
    print("The first cut's Cf and CP are the exact match with Co. The kept Cf and CP are the MIM units alone at"
          " nominal, and the drawn core adds its own drain-to-source coupling to Cf.")
    print()

    print(f"Noise figure against gm boost at ss_hot, {TOP / 1e9:g} GHz, devices at {hot_kelvin:.0f} K")
    print(f"pair at {source(pair_hot)}; gamma {pair_hot['gamma_1g8']:.2f} at {TOP / 1e9:g} GHz,"
          f" gm/gds {pair_hot['gm_gds']:.1f}, Cdb {pair_hot['cdb_w_ff_per_um']:.3f} fF/um;"
          f" RL for a {DROP_HOT} V drop; Co = Cdb + {DRAIN_BUDGET * 1e15:.0f} fF x {CAP_HIGH};"
          f" C and CP match RS = {RS:g} ohm at {CENTRE / 1e9:g} GHz with Co")
    cells = []
    for row in boosts:
        cells.append((
            f"{row['boost']:.1f}", f"{row['gm'] * 1e3:.1f}", f"{row['current'] * 1e3:.3f}", f"{row['rl']:.0f}",
            f"{row['rout']:.0f}", f"{row['co'] * 1e15:.0f}", f"{row['c'] * 1e15:.1f}", f"{row['cp'] * 1e15:.0f}",
            f"{row['factor']:.3f}", f"{row['nf_db']:.2f}", "minimum" if row is best else "",
        ))
    print(table_text(("b", "gm mS", "ID mA", "RL ohm", "Rout ohm", "Co fF", "C fF", "CP fF", "F", "NF dB", ""), cells))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "gmid"
    try:
        report(folder)
    except (TableError, kept.NetlistError, kit.KitError, ValueError) as error:
        sys.exit(f"size: {error}")


if __name__ == "__main__":
    main()
