#!/usr/bin/env python3
"""Hand estimate of the DSB noise figure in the low-power range at typical, source by source."""
import math
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Every figure is at typical (tt, 1.2 V, 27 C) in LP. Currents, gm/ID and node
# capacitances come from the operating point table at typical (doc/op_typical.rst, the
# run of tools/op_table.py typical on 2026-12-25). Resistors and capacitors are the
# values in the circuit files, and the ports, tones and IF load are those of the conv bench.
TYPICAL_LP = {
    # Everything is at 27 C, the source included, as in the simulations. The NF is
    # therefore referred to a 300 K source and not to 290 K, which differs by less than 0.1 dB here.
    "temperature": 300.15,

    # ports and tones
    "source_resistance": 50.0,
    "rf_frequency": 2.44e9,
    "lo_frequency": 2.38e9,
    "if_frequency": 60e6,
    "lo_emf": 0.1585,
    "if_load_resistance": 2e3,
    "if_load_capacitance": 0.5e-12,

    # circuit files
    "rf_coupling": 10e-12,
    "lo_coupling": 4e-12,
    "lo_bias_resistance": 10e3,
    "load_resistance": 920.0,
    # rhigh sense string, from each load node to the common-mode sense tap
    "sense_resistance": 110e3,

    # operating point table at typical, LP
    "m1_current": 676.9e-6,
    "m1_gm_over_id": 18.1,
    "m2_current": 676.9e-6,
    "m2_gm_over_id": 14.2,
    "switch_current": 338.4e-6,
    "switch_gm_over_id": 19.7,
    "follower_current": 184.7e-6,
    "follower_gm_over_id": 19.1,
    "sink_current": 184.7e-6,
    "sink_gm_over_id": 9.5,
    "bleed_current": 87.3e-6,
    "bleed_gm_over_id": 17.3,
    "rf_node_capacitance": 293.888e-15,
    # We take the figure with xc_if counted twice. It is each node's capacitance under a
    # differential current, which is what the IF sees, so the filter is not added again.
    "load_node_capacitance": 639.676e-15,

    # The table has no figure for these two nodes. Both come from a one-off .ac run of
    # the schematic with 4 pF LO coupling at typical in LP, with the LO at rest. It
    # injects a test current into each node as tools/op_table.py does for the RF node
    # (into both gates in antiphase, less a copy of the 50 ohm and 4 pF branch). The
    # same run with 2 pF gives the same gate figure. With it the gates see 0.294 V
    # differential, as in a one-off transient of the conv deck on the schematic. An .ac
    # from the LO ports reads 0.286 V, because each gate also has about 0.6 mS of input
    # conductance at 2.38 GHz, which we leave out.
    "common_node_capacitance": 424e-15,
    "switch_gate_capacitance": 235e-15,

    # gmb over gm for every NMOS, which also sets the slope factor n = 1 + gmb/gm. A
    # one-off .op of the schematic at typical gives 0.09 to 0.13 for the signal path.
    "body_ratio": 0.1,
    # The bleeds are PMOS with the bulk on vdd. Their own ratio comes from the .op of the
    # one-off .ac run above.
    "bleed_body_ratio": 0.19,

    # LP gain at -40 dBm, typical, extracted core, from the gain sweep of make datasheet
    # on 2026-12-25
    "measured_gain_db": 11.78,
}

# We leave out output conductance (gds), flicker noise (60 MHz is above its corner), the
# bias nodes, which are bypassed, and the loop's amplifier, whose noise reaches the loads
# only as common mode. The 2 kohm IF load is taken as noiseless because its noise belongs
# to the next stage. The circuit is balanced, so neither M1's noise at IF nor the LO's
# even harmonics reach the differential output.
HARMONICS = (1, 3, 5)


class HandError(Exception):
    pass


def check(constants):
    missing = [name for name in TYPICAL_LP if name not in constants]
    if missing:
        raise HandError(f"missing constants: {', '.join(missing)}")
    for name in TYPICAL_LP:
        value = constants[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandError(f"{name} must be a positive number, not {value!r}")


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def capacitor(capacitance, frequency):
    return 1 / (2j * math.pi * frequency * capacitance)


def gamma(gm_over_id, thermal_voltage, slope):
    # The inversion coefficient follows from gm/ID = 1/(n UT (1/2 + sqrt(1/4 + IC))).
    # gamma/n runs from 1/2 in weak to 2/3 in strong inversion, and we blend the two by
    # IC/(1 + IC). No short-channel excess is added, because the short devices (M1 and
    # M2) sit within 0.14 V of their VDSsat and the others are 0.25 um or longer.
    root = 1 / (gm_over_id * slope * thermal_voltage) - 0.5
    if root <= 0.5:
        raise HandError(f"gm/ID of {gm_over_id} is above the weak-inversion limit")
    coefficient = root ** 2 - 0.25
    return slope * (0.5 + 2 / 3 * coefficient) / (1 + coefficient)


def steering(lo_amplitude, steering_voltage, points=4000):
    """Mean of 1 - tanh^2 and of its square over one LO period.

    tanh(vd / (2 n UT)) is the pair's current split in weak inversion, and 1 - tanh^2
    is its transconductance over the value at balance.
    """
    shares = []
    for index in range(points):
        phase = 2 * math.pi * (index + 0.5) / points
        split = math.tanh(lo_amplitude * math.sin(phase) / (2 * steering_voltage))
        shares.append(1 - split ** 2)
    return sum(shares) / points, sum(s * s for s in shares) / points


class Mixer:
    def __init__(self, constants):
        check(constants)
        self.c = c = constants
        self.kt = BOLTZMANN * c["temperature"]
        self.ut = self.kt / CHARGE
        self.slope = 1 + c["body_ratio"]

        self.gm1 = c["m1_gm_over_id"] * c["m1_current"]
        self.gm2 = c["m2_gm_over_id"] * c["m2_current"]
        self.gm_switch = c["switch_gm_over_id"] * c["switch_current"]
        self.gm_follower = c["follower_gm_over_id"] * c["follower_current"]
        self.gm_sink = c["sink_gm_over_id"] * c["sink_current"]
        self.gm_bleed = c["bleed_gm_over_id"] * c["bleed_current"]
        self.g1 = self.gm1 * self.slope

        self.gamma_m1 = gamma(c["m1_gm_over_id"], self.ut, self.slope)
        self.gamma_m2 = gamma(c["m2_gm_over_id"], self.ut, self.slope)
        self.gamma_switch = gamma(c["switch_gm_over_id"], self.ut, self.slope)
        self.gamma_follower = gamma(c["follower_gm_over_id"], self.ut, self.slope)
        self.gamma_sink = gamma(c["sink_gm_over_id"], self.ut, self.slope)
        self.gamma_bleed = gamma(c["bleed_gm_over_id"], self.ut, 1 + c["bleed_body_ratio"])

        # The pair's n UT is taken as ID/gm at balance, so that the tanh has the device's
        # slope there. Near gm/ID 20 the pair is in moderate inversion and steers more
        # softly than n = 1.1 would suggest.
        self.steering_voltage = 1 / c["switch_gm_over_id"]
        self.lo_amplitude = 2 * c["lo_emf"] * abs(self.gate_divider(c["lo_frequency"]))
        self.window, self.window_square = steering(self.lo_amplitude, self.steering_voltage)

    # RF node and transconductor
    # The node capacitances measured at 2.44 GHz are used at the 3rd and 5th harmonics too.
    def source_impedance(self, frequency):
        return self.c["source_resistance"] + capacitor(self.c["rf_coupling"], frequency)

    def rf_node_other(self, frequency):
        """RF node admittance apart from M1's source."""
        return 1 / self.source_impedance(frequency) + 1 / capacitor(self.c["rf_node_capacitance"], frequency)

    def rf_gain(self, frequency):
        """M1 drain current per volt of source EMF."""
        return self.g1 / (self.g1 + self.rf_node_other(frequency)) / self.source_impedance(frequency)

    def common_share(self, frequency):
        # the pair's source conductance at balance against the common node's capacitance
        conductance = 2 * self.gm_switch * self.slope
        return conductance / (conductance + 1 / capacitor(self.c["common_node_capacitance"], frequency))

    # loads and followers
    def load_impedance(self):
        # The sense tap sits at a differential ground, so each side carries its own string.
        c = self.c
        node = capacitor(c["load_node_capacitance"], c["if_frequency"])
        return parallel(c["load_resistance"], c["sense_resistance"], node)

    def follower_admittance(self):
        c = self.c
        half_load = 2 / c["if_load_resistance"] + 1 / capacitor(2 * c["if_load_capacitance"], c["if_frequency"])
        return self.gm_follower * self.slope + half_load

    def follower_gain(self):
        return abs(self.gm_follower / self.follower_admittance())

    def if_transfer(self):
        """Differential IF volts per ampere of differential switch current at IF."""
        return abs(self.load_impedance()) * self.follower_gain()

    # LO gates
    def gate_series(self, frequency):
        return self.c["source_resistance"] + capacitor(self.c["lo_coupling"], frequency)

    def gate_shunt(self, frequency):
        return parallel(self.c["lo_bias_resistance"], capacitor(self.c["switch_gate_capacitance"], frequency))

    def gate_divider(self, frequency):
        return self.gate_shunt(frequency) / (self.gate_series(frequency) + self.gate_shunt(frequency))

    def gate_impedance(self, frequency):
        return parallel(self.gate_shunt(frequency), self.gate_series(frequency))

    # conversion
    def sidebands(self, harmonic):
        centre, offset = self.c["lo_frequency"] * harmonic, self.c["if_frequency"]
        return (centre - offset, centre + offset)

    def conversion(self, frequency, harmonic):
        """Differential IF volts per ampere of M1 drain current at frequency.

        Hard switching: LO harmonic k converts with 2/(k pi).
        """
        return self.if_transfer() * 2 / (math.pi * harmonic) * abs(self.common_share(frequency))

    def gain(self):
        """IF amplitude over the available RF voltage, which is half the EMF."""
        frequency = self.c["rf_frequency"]
        return 2 * self.conversion(frequency, 1) * abs(self.rf_gain(frequency))

    # output noise at IF, differential, V^2/Hz
    def source_noise(self, harmonics):
        emf = 4 * self.kt * self.c["source_resistance"]
        return sum(emf * (self.conversion(f, k) * abs(self.rf_gain(f))) ** 2
                   for k in harmonics for f in self.sidebands(k))

    def transconductor_noise(self, density, share):
        return sum(density * (self.conversion(f, k) * abs(share(f))) ** 2
                   for k in HARMONICS for f in self.sidebands(k))

    def m1_noise(self):
        density = 4 * self.kt * self.gamma_m1 * self.gm1
        return self.transconductor_noise(density, lambda f: self.rf_node_other(f) / (self.g1 + self.rf_node_other(f)))

    def m2_noise(self):
        density = 4 * self.kt * self.gamma_m2 * self.gm2
        return self.transconductor_noise(density, lambda f: self.g1 / (self.g1 + self.rf_node_other(f)))

    def switch_noise(self):
        # Each device gives 4kT gamma gm. With an ideal tail the pair's differential
        # current density is then 4kT gamma 2 gm (1 - tanh^2). This leaves out the noise
        # that the common node's capacitance lets through at 2 fLO.
        density = 4 * self.kt * self.gamma_switch * 2 * self.gm_switch * self.window
        return density * self.if_transfer() ** 2

    def gate_noise(self):
        # The gate network is passive, so each gate carries 4kT Re(Z). The pair's mean
        # transconductance picks up that noise at IF, where the 10 kohm bias resistors
        # dominate. The rest of its power picks up the noise at 2 fLO and above, which
        # we take to be the noise at 2 fLO.
        c = self.c

        def differential(frequency):
            return 2 * 4 * self.kt * self.gate_impedance(frequency).real

        mean_square = self.gm_switch ** 2 * self.window ** 2
        ripple_square = self.gm_switch ** 2 * (self.window_square - self.window ** 2)
        current = mean_square * differential(c["if_frequency"]) + ripple_square * differential(2 * c["lo_frequency"])
        return current * self.if_transfer() ** 2

    def load_node_noise(self, density):
        """Differential IF noise of one current density into each load node, the sides uncorrelated."""
        return 2 * density * abs(self.load_impedance()) ** 2 * self.follower_gain() ** 2

    def load_noise(self):
        return self.load_node_noise(4 * self.kt / self.c["load_resistance"])

    def bleed_noise(self):
        return self.load_node_noise(4 * self.kt * self.gamma_bleed * self.gm_bleed)

    def sense_noise(self):
        return self.load_node_noise(4 * self.kt / self.c["sense_resistance"])

    def follower_noise(self):
        side = 4 * self.kt * (self.gamma_follower * self.gm_follower + self.gamma_sink * self.gm_sink)
        return 2 * side / abs(self.follower_admittance()) ** 2

    def budget(self):
        """(label, V^2/Hz, ahead of the switches) per source, the main source sidebands first."""
        return [
            ("50 ohm source, RF and image", self.source_noise((1,)), True),
            ("50 ohm source, 3rd and 5th LO harmonics", self.source_noise(HARMONICS[1:]), True),
            (f"M1 channel (gamma {self.gamma_m1:.2f})", self.m1_noise(), True),
            (f"M2 channel (gamma {self.gamma_m2:.2f})", self.m2_noise(), True),
            (f"switching pair, both conducting (gamma {self.gamma_switch:.2f})", self.switch_noise(), False),
            ("LO bias resistors and LO ports at the gates", self.gate_noise(), False),
            ("rsil loads", self.load_noise(), False),
            (f"PMOS bleeds (gamma {self.gamma_bleed:.2f})", self.bleed_noise(), False),
            ("rhigh sense string", self.sense_noise(), False),
            (f"followers and sinks (gamma {self.gamma_follower:.2f}, {self.gamma_sink:.2f})",
             self.follower_noise(), False),
        ]


def nf_dsb_db(budget, ahead_scale=1.0):
    """All output noise over the source's at RF and image, in dB.

    ahead_scale multiplies the rows ahead of the switches.
    """
    rows = [density * (ahead_scale if ahead else 1.0) for _label, density, ahead in budget]
    if rows[0] <= 0:
        raise HandError("the source gives no output noise, so there is no noise figure")
    return 10 * math.log10(sum(rows) / rows[0])


def report(constants):
    mixer = Mixer(constants)
    budget = mixer.budget()
    total = sum(density for _label, density, _ahead in budget)
    rf = constants["rf_frequency"]
    gain_db = 20 * math.log10(mixer.gain())
    gap_db = gain_db - constants["measured_gain_db"]

    width = max(len(label) for label, _density, _ahead in budget)
    lines = [f"{'Source'.ljust(width)}  V^2/Hz at IF  Share"]
    for label, density, _ahead in budget:
        lines.append(f"{label.ljust(width)}  {density:12.3e}  {100 * density / total:5.1f} %")
    lines.append(f"{'Total'.ljust(width)}  {total:12.3e}  100.0 %")
    lines.append("")
    lines.append(f"LO at the gates {mixer.lo_amplitude:.3f} V differential, steering n UT "
                 f"{1e3 * mixer.steering_voltage:.1f} mV, mean of 1 - tanh^2 {mixer.window:.3f}")
    lines.append(f"M1 drain current {1e3 * abs(mixer.rf_gain(rf)):.2f} mA per V of EMF, common-node share "
                 f"{abs(mixer.common_share(rf)):.3f}, load {abs(mixer.load_impedance()):.0f} ohm, "
                 f"follower gain {mixer.follower_gain():.3f}")
    lines.append(f"Conversion gain {gain_db:.2f} dB by hand against {constants['measured_gain_db']:.2f} dB "
                 f"measured, {gap_db:+.2f} dB")
    lines.append(f"DSB NF {nf_dsb_db(budget):.2f} dB")

    # The hand gain is high. If the whole gap lies ahead of the switches, the rows there
    # fall by it and the rest do not, which bounds the NF from above.
    ahead_scale = 10 ** (-max(gap_db, 0.0) / 10)
    lines.append(f"DSB NF {nf_dsb_db(budget, ahead_scale):.2f} dB with the gain gap put ahead of the switches")
    return "\n".join(lines)


def main():
    try:
        print(report(TYPICAL_LP))
    except HandError as error:
        print(f"noise_hand.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
