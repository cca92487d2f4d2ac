# Noise budget from the model bench's sensitivities

# Input format, one plain text file:
#   name = number                      scalar, one a line
#   table NAME column column ...       a table's header, then one row a line
#   ...                                of whitespace-separated fields
#   end                                the end of the table
# Blank lines and lines that begin with # are skipped. The model bench writes
# the scalars temperature_k, carrier_hz, inductance_h, coil_q, vpeak_v,
# vco_power_w, offset_hz, r1_ohm, c1_f, ndiv, pump_on_s, pump_white_a2_hz and
# pump_flicker_a2, and the tables kicks (role phase_rad charge_c step_rad),
# sources (group device phase_rad white_a2_hz flicker_a2 sign) and loops
# (label fref_hz icp_a kvco_hz_v c2_f series_r_ohm series_c_f delay_s).

import math
import sys

from noise import loop as loops
from noise import phase

SCALARS = ("temperature_k", "carrier_hz", "inductance_h", "coil_q", "vpeak_v", "vco_power_w",
           "offset_hz", "r1_ohm", "c1_f", "ndiv", "pump_on_s", "pump_white_a2_hz", "pump_flicker_a2")
TABLES = {
    "kicks": ("role", "phase_rad", "charge_c", "step_rad"),
    "sources": ("group", "device", "phase_rad", "white_a2_hz", "flicker_a2", "sign"),
    "loops": ("label", "fref_hz", "icp_a", "kvco_hz_v", "c2_f", "series_r_ohm", "series_c_f", "delay_s"),
}
TEXT_COLUMNS = ("role", "group", "device", "label")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not finite")
    return value


def parse(text, name="input"):
    """Return (scalars, tables) from the input's text."""
    scalars = {}
    tables = {}
    table = None
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{name} line {index}"
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if table is not None:
            if fields == ["end"]:
                table = None
                continue
            columns = TABLES[table]
            if len(fields) != len(columns):
                raise ValueError(f"{where}: {len(fields)} fields in table {table}, not {len(columns)}")
            tables[table].append({column: field if column in TEXT_COLUMNS else number(field, where)
                                  for column, field in zip(columns, fields)})
        elif fields[0] == "table":
            if len(fields) < 2 or fields[1] not in TABLES:
                raise ValueError(f"{where}: unknown table '{' '.join(fields[1:])}'")
            if tuple(fields[2:]) != TABLES[fields[1]]:
                raise ValueError(f"{where}: table {fields[1]} has columns {fields[2:]}, not {list(TABLES[fields[1]])}")
            if fields[1] in tables:
                raise ValueError(f"{where}: table {fields[1]} is given twice")
            table = fields[1]
            tables[table] = []
        elif len(fields) == 3 and fields[1] == "=":
            if fields[0] in scalars:
                raise ValueError(f"{where}: {fields[0]} is given twice")
            scalars[fields[0]] = number(fields[2], where)
        else:
            raise ValueError(f"{where}: '{line}' is neither 'name = number' nor a table")
    if table is not None:
        raise ValueError(f"{name}: table {table} has no end line")
    for key in SCALARS:
        if key not in scalars:
            raise ValueError(f"{name}: no value for {key}")
    for key in TABLES:
        if not tables.get(key):
            raise ValueError(f"{name}: no rows in table {key}")
    return scalars, tables


def read(path):
    with open(path) as handle:
        return parse(handle.read(), path)


class Budget:
    """VCO phase noise from the ISF and device noise, and jitter through the loop."""

    def __init__(self, scalars, tables):
        self.scalars = scalars
        self.temperature = phase.positive("temperature_k", scalars["temperature_k"])
        self.carrier = phase.positive("carrier_hz", scalars["carrier_hz"])
        self.inductance = phase.positive("inductance_h", scalars["inductance_h"])
        self.offset = phase.positive("offset_hz", scalars["offset_hz"])
        self.power = phase.positive("vco_power_w", scalars["vco_power_w"])

        # Charge swing of one tank node: twice the differential capacitance
        # swung by the node's own peak
        self.node_capacitance = 2 * phase.tank_capacitance(self.inductance, self.carrier)
        self.qmax = self.node_capacitance * phase.positive("vpeak_v", scalars["vpeak_v"])
        self.rp = phase.tank_resistance(scalars["coil_q"], self.carrier, self.inductance)

        # ISF from the kicks, and the linearity check from the doubled kick
        kicks = tables["kicks"]
        main = [(k["phase_rad"], k["charge_c"], k["step_rad"]) for k in kicks if k["role"] == "isf"]
        checks = [k for k in kicks if k["role"] == "check"]
        if len(main) + len(checks) != len(kicks):
            raise ValueError("kick roles must be isf or check")
        self.isf = phase.isf_from_kicks(main, self.qmax)
        self.differential = phase.differential_isf(self.isf)
        self.linearity = []
        for check in checks:
            expected = phase.isf_at(self.isf, check["phase_rad"])
            measured = self.qmax * check["step_rad"] / phase.positive("check charge", check["charge_c"])
            self.linearity.append(measured / expected if expected else math.inf)

        # white and flicker weights of each source group
        self.white = {"tank": phase.white_weight(self.differential, [
            (2 * math.pi * k / 72, 4 * phase.BOLTZMANN * self.temperature / self.rp) for k in range(72)])}
        self.flicker = {"tank": 0.0}
        devices = {}
        for row in tables["sources"]:
            devices.setdefault((row["group"], row["device"]), []).append(row)
        phases = None
        for (group, device), rows in devices.items():
            these = sorted(round(row["phase_rad"], 9) for row in rows)
            if phases is None:
                phases = these
            elif these != phases:
                raise ValueError(f"device {device} has bias points {these}, not {phases}")
            white = phase.white_weight(self.differential, [(r["phase_rad"], r["white_a2_hz"]) for r in rows])
            flicker = phase.flicker_weight(self.differential, [
                (r["phase_rad"], r["flicker_a2"], int(r["sign"])) for r in rows])
            self.white[group] = self.white.get(group, 0.0) + white
            self.flicker[group] = self.flicker.get(group, 0.0) + flicker
        if len(phases) < 4:
            raise ValueError(f"only {len(phases)} bias points a cycle")

        # pump noise in its on state, scaled by its share of the reference period
        self.pump_white = phase.not_negative("pump_white_a2_hz", scalars["pump_white_a2_hz"])
        self.pump_flicker = phase.not_negative("pump_flicker_a2", scalars["pump_flicker_a2"])
        self.pump_on = phase.positive("pump_on_s", scalars["pump_on_s"])
        self.loops = {}
        for row in tables["loops"]:
            self.loops[row["label"]] = loops.Loop(
                icp=row["icp_a"], kvco=row["kvco_hz_v"], r1=scalars["r1_ohm"], c1=scalars["c1_f"],
                c2=row["c2_f"], ndiv=scalars["ndiv"], fref=row["fref_hz"], series_r=row["series_r_ohm"],
                series_c=row["series_c_f"], delay=row["delay_s"])

    def vco_dbc(self, offset, groups=None):
        """Free-running VCO phase noise, dBc/Hz, of all groups or of some."""
        groups = groups or list(self.white)
        density = sum(self.white[g] + self.flicker[g] / offset for g in groups)
        return phase.white_noise_dbc(density, offset, self.qmax)

    def vco_density(self, offset, groups=None):
        return phase.dbc_to_density(self.vco_dbc(offset, groups))

    def pump_density(self, loop, frequency):
        share = self.pump_on * loop.fref
        if share >= 1:
            raise ValueError(f"the pump is on for {share:.3f} of the reference period")
        return share * (self.pump_white + self.pump_flicker / frequency)

    def densities(self, label):
        loop = self.loops[label]
        return loops.output_densities(loop, self.vco_density, lambda f: self.pump_density(loop, f),
                                      self.temperature)

    def jitters(self, label):
        """Return each source's rms jitter, s, at one lock point."""
        return {name: loops.jitter(density, self.carrier) for name, density in self.densities(label).items()}

    def figures(self):
        values = {}
        values["gamma_rms"] = phase.isf_rms(self.isf)
        values["gamma_dc"] = phase.isf_dc(self.isf)
        values["gamma_diff_rms"] = math.sqrt(phase.cycle_mean(lambda x: self.differential(x) ** 2))
        values["gamma_kicks"] = len(self.isf)
        for index, ratio in enumerate(self.linearity):
            values[f"gamma_linearity_{index}"] = ratio
        values["qmax_pc"] = self.qmax * 1e12
        values["tank_rp_ohm"] = self.rp
        values["pn_1mhz_dbc"] = self.vco_dbc(1e6)
        values["pn_100khz_dbc"] = self.vco_dbc(1e5)
        values["pn_10mhz_dbc"] = self.vco_dbc(1e7)
        for group in self.white:
            values[f"pn_1mhz_{group}_dbc"] = self.vco_dbc(1e6, [group])
        white = phase.white_noise_dbc(sum(self.white.values()), 1e6, self.qmax)
        values["pn_1mhz_white_dbc"] = white
        values["vco_fom_white_db"] = phase.figure_of_merit(white, 1e6, self.carrier, self.power)
        flicker = sum(self.flicker.values())
        values["pn_flicker3_corner_khz"] = flicker / sum(self.white.values()) / 1e3
        values["vco_power_mw"] = self.power * 1e3
        values["vco_fom_db"] = phase.figure_of_merit(self.vco_dbc(self.offset), self.offset, self.carrier, self.power)

        # Leeson's excess factor that meets the estimate at the offset, with
        # the tank's signal power Vpeak^2 / Rp across the differential tank
        signal = (2 * self.scalars["vpeak_v"]) ** 2 / (2 * self.rp)
        quality = self.scalars["coil_q"]
        reference = phase.leeson(self.offset, self.carrier, quality, signal, 1.0, 0.0, self.temperature)
        values["leeson_excess_factor"] = 10 ** ((self.vco_dbc(self.offset) - reference) / 10)

        # jitter at every lock point, the worst one reported with its shares
        totals = {}
        shares = {}
        for label, loop in self.loops.items():
            parts = self.jitters(label)
            shares[label] = parts
            totals[label] = math.sqrt(sum(part ** 2 for part in parts.values()))
            values[f"jitter_ps_{label}"] = totals[label] * 1e12
            values[f"loop_bw_mhz_{label}"] = loops.closed_loop_bandwidth(loop) / 1e6
        label = loops.worst(totals)
        values["jitter_worst_lock"] = label
        values["jitter_ps"] = totals[label] * 1e12
        for name, part in shares[label].items():
            values[f"jitter_{name}_ps"] = part * 1e12
            values[f"jitter_{name}_pct"] = 100 * part ** 2 / totals[label] ** 2
        return values


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m noise INPUT", file=sys.stderr)
        return 2
    try:
        scalars, tables = read(arguments[0])
        values = Budget(scalars, tables).figures()
    except (OSError, ValueError, ZeroDivisionError) as problem:
        print(f"noise budget failed: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {format_value(value)}")
    return 0

