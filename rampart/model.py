"""Behavioural model of rampart-lna."""

from dataclasses import dataclass

import numpy as np

from rampart.tables import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
LOAD_F = 300e-15
SETTINGS = range(5)
GAMMA = 1.0

# ladder sections from the input tap down, in resistor units (t0-t1, t1-t2, t2-t3, t3-t4, t4-vss)
SECTION_UNITS = (2.0, 1.0, 0.5, 0.25, 0.25)
TAP_WIRE_F = 3e-15
OUT_WIRE_F = 5e-15


@dataclass
class Stage:
    """Input stage of one side, fitted at one corner."""

    gm: float          # gm1 + gm3 with the C1 and C3 dividers, S
    f_split: float     # pole of the cascode split gm2 / (2 pi Cx), Hz
    g_out: float       # conductance at sp, S
    c_out: float       # capacitance at sp with its wire, F
    gm4: float         # output conductance of the feedback follower M4, S
    beta: float        # M4's gain from sp to s4, with C4's divider and body effect
    c_in: float        # capacitance at the pin, F
    r2: float          # ohm
    c2: float          # phase lead across R2, F
    r_load: float      # RD || RC, ohm
    r5: float          # degeneration of the sink M5, ohm
    i2: float          # M2's current, A
    spare: float       # sp over x plus M2's saturation voltage at DC, V

    def z2(self, f):
        """R2 with C2 across it."""
        return self.r2 / (1 + 2j * np.pi * np.asarray(f) * self.r2 * self.c2)

    def z_feedback(self, f):
        """Rf = 1/gm4 + R2 || C2, the feedback path from the follower's gate."""
        return 1.0 / self.gm4 + self.z2(f)


@dataclass
class Ladder:
    """Attenuator of one side as drawn, with its parts at one corner."""

    r_unit: float
    c_couple: float
    c_sections: tuple  # across each section of SECTION_UNITS, F
    r_switch: tuple    # on-resistance of each tap's switch path, ohm
    c_on: tuple        # on switch, F, split half to each end
    c_off: tuple       # off switch at the output, F


@dataclass
class Follower:
    """Push-pull follower of one side, fitted at one corner."""

    gm6: float   # S
    gm7x: float  # M7's gm times the C7 coupling, S
    g_out: float
    c_out: float
    c_in: float  # at the tap, with its wire
    k_in: float  # input conductance is -w^2 k_in, k_in near Cgs6 CL / gm6


# input stage

def cascode_split(f, f_split):
    """gm2 / (gm2 + gds1 + gds3 + j w Cx), with its low-frequency value in gm."""
    return 1.0 / (1.0 + 1j * np.asarray(f) / f_split)


def stage_transconductance(stage, f):
    return stage.gm * cascode_split(f, stage.f_split)


def stage_gain(stage, f, y_load):
    """Av = -(gm1 + gm3) split / (g_out + j w c_out + y_load), the stage gain at sp."""
    w = 2 * np.pi * np.asarray(f)
    return -stage_transconductance(stage, f) / (stage.g_out + 1j * w * stage.c_out + y_load)


def input_impedance(gm4, r2, av, beta=1.0):
    """Zin = (1 + gm4 R2) / (gm4 (1 + |Av|)) of the common-drain feedback.

    A complex Av gives the same with -Av in place of |Av|, which keeps the
    phase of the stage's gain, and r2 may be R2 || C2. beta is the gain of
    the follower M4 from sp to s4, which the reference takes as 1. Reference:
    "A variable gain wideband CMOS low-noise amplifier for 75 MHz - 3 GHz
    wireless receivers", section II.A, equation (2).
    """
    av = np.asarray(av)
    loop = np.abs(av) if np.isrealobj(av) else -av
    return (1 + gm4 * r2) / (gm4 * (1 + beta * loop))


def pin_impedance(stage, f, av):
    """Zin of the feedback in parallel with the pin capacitance."""
    w = 2 * np.pi * np.asarray(f)
    return 1.0 / (1.0 / input_impedance(stage.gm4, stage.z2(f), av, stage.beta) + 1j * w * stage.c_in)


# ladder

def ladder_nodes(ladder, f, setting, y_source, y_load):
    """Nodal admittance matrix of stage output, ladder and follower input.

    Nodes: sp, t0, t1, t2, t3, t4, out. The series pair of units between t0
    and t1 is one section of two units, and the series resistors of taps 3
    and 4 are inside r_switch.
    """
    if setting not in SETTINGS:
        raise MeasurementError(f"no setting {setting}")
    w = 2 * np.pi * f
    sp, taps, out = 0, [1, 2, 3, 4, 5], 6
    y = np.zeros((7, 7), dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(sp, None, y_source)
    branch(sp, taps[0], 1j * w * ladder.c_couple)
    lower = taps[1:] + [None]
    for k, units in enumerate(SECTION_UNITS):
        branch(taps[k], lower[k], 1.0 / (units * ladder.r_unit) + 1j * w * ladder.c_sections[k])
    for k in SETTINGS:
        branch(taps[k], None, 1j * w * TAP_WIRE_F)
        if k == setting:
            branch(taps[k], out, 1.0 / ladder.r_switch[k])
            branch(taps[k], None, 0.5j * w * ladder.c_on[k])
            branch(out, None, 0.5j * w * ladder.c_on[k])
        else:
            branch(out, None, 1j * w * ladder.c_off[k])
    branch(out, None, 1j * w * OUT_WIRE_F + y_load)
    return y


def ladder_taps(r_unit):
    """Open-circuit tap ratios and input resistance of the ladder at DC."""
    ladder = Ladder(r_unit, 1.0, (0.0,) * 5, (1e12,) * 5, (0.0,) * 5, (0.0,) * 5)
    y = ladder_nodes(ladder, 0.0, 0, 0.0, 0.0)[1:6, 1:6].real
    current = np.zeros(5)
    current[0] = 1.0
    volts = np.linalg.solve(y, current)
    return volts / volts[0], volts[0]


# follower

def follower_transconductance(follower, cross=-1):
    """gm6 + C7-coupled gm7 when M7's gate swings against M6's (cross = -1)."""
    return follower.gm6 - cross * follower.gm7x


def follower_input(follower, f):
    """Admittance at the tap: the gate capacitance, and the negative conductance
    that a capacitively loaded follower shows at its gate."""
    w = 2 * np.pi * np.asarray(f)
    return 1j * w * follower.c_in - w ** 2 * follower.k_in


def follower_gain(follower, f, c_load=LOAD_F, cross=-1):
    w = 2 * np.pi * np.asarray(f)
    return follower_transconductance(follower, cross) / (follower.g_out + 1j * w * (follower.c_out + c_load))


# whole amplifier

def chain(stage, ladder, follower, f, setting):
    """Stage gain, gain from pin to output and Thevenin resistance at the follower input."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    av, gain, r_tap = (np.zeros(f.shape, dtype=complex) for _ in range(3))
    for n, freq in enumerate(f):
        w = 2 * np.pi * freq
        y = ladder_nodes(ladder, freq, setting, stage.g_out + 1j * w * stage.c_out, follower_input(follower, freq))
        current = np.zeros(7, dtype=complex)
        current[0] = -stage_transconductance(stage, freq)
        volts = np.linalg.solve(y, current)
        av[n] = volts[0]
        gain[n] = volts[6] * follower_gain(follower, freq)
        probe = np.zeros(7, dtype=complex)
        probe[6] = 1.0
        r_tap[n] = np.linalg.solve(y, probe)[6]
    return av, gain, r_tap


def noise_figure(stage, f, av, r_post=0.0, post_gain=None, gamma=GAMMA, temp_c=27.0):
    """Noise figure of one side with a 50 ohm source at 290 K.

    Inside the feedback loop, the stage's noise (M1, M3 and the load)
    reaches the source multiplied by (1 + Rs/Rf + j w Cin Rs), and the
    noise of R2 and M4 by Rs/Rf, where Rf = 1/gm4 + R2 || C2. The sink M5 is
    outside the loop, so its current reaches the pin divided by
    1 + gm4 (R2 + Rs/2). r_post is the noise resistance at the ladder's
    output, and post_gain the gain from pin to there.
    """
    w = 2 * np.pi * np.asarray(f)
    rs, rf = SOURCE_OHM, stage.z_feedback(f)
    kt = BOLTZMANN * (temp_c + 273.15)
    source = 4 * BOLTZMANN * T0 * rs

    stage_noise = 4 * kt * (gamma / stage.gm + 1.0 / (stage.gm ** 2 * stage.r_load))
    feedback_noise = 4 * kt * (stage.z2(f).real + gamma / stage.gm4)
    sink_noise = 4 * kt / stage.r5 / (1 + stage.gm4 * (stage.r2 + rs / 2)) ** 2
    excess = (np.abs(1 + rs / rf + 1j * w * stage.c_in * rs) ** 2 * stage_noise
              + np.abs(rs / rf) ** 2 * feedback_noise + rs ** 2 * sink_noise)
    if post_gain is not None:
        zin = pin_impedance(stage, f, av)
        to_pin = np.abs(zin / (zin + rs)) ** 2
        excess = excess + 4 * kt * np.asarray(r_post) / (np.abs(post_gain) ** 2 * to_pin)
    return 10 * np.log10(1 + excess / source)


def compressed_gain(stage, amplitude, steps=512):
    """Fundamental gain of the differential output against its small-signal value.

    Each side's sp swings down by Av times its input until M2 leaves
    saturation (stage.spare below the DC level) and up until M2's current
    is gone (i2 times the load). amplitude is the peak output per side that
    the linear stage would give.
    """
    phase = 2 * np.pi * np.arange(steps) / steps
    high = stage.i2 / (stage.g_out)
    swing = amplitude * np.sin(phase)
    side_p = np.clip(swing, -stage.spare, high)
    side_n = np.clip(-swing, -stage.spare, high)
    fundamental = 2 * np.mean((side_p - side_n) * np.sin(phase))
    return fundamental / (2 * amplitude)


def input_p1db_dbm(stage, av, zin):
    """Available power from the 100 ohm source at which the gain falls 1 dB."""
    pin_side = swing_at_p1db(stage) / abs(av)
    source_diff = 2 * pin_side * abs((zin + SOURCE_OHM) / zin)
    return 10 * np.log10(source_diff ** 2 / (8 * 2 * SOURCE_OHM) / 1e-3)


def swing_at_p1db(stage):
    """Peak linear swing per side at sp where the differential gain has fallen 1 dB."""
    if stage.spare <= 0:
        raise MeasurementError(f"sp has no spare over M2's saturation ({stage.spare:.3g} V)")
    low, high = 1e-4, 10.0
    for _ in range(80):
        middle = np.sqrt(low * high)
        if 20 * np.log10(compressed_gain(stage, middle)) > -1.0:
            low = middle
        else:
            high = middle
    return low


def iip3_dbm(stage, ladder, follower, center, spacing):
    """Two-tone IIP3 at sp's cubic, with the linear chain at the tones and the product.

    The stage's compression is taken as a cubic y = x - k x^3 with the same
    1 dB swing as the trough limiter, so k = 0.145 / swing^2. The product at
    2 f1 - f2 reaches the output through the ladder and the follower at its
    own frequency, which is what makes the intercept move with the spacing.
    The model holds no memory at the spacing itself (bias and the
    common-mode loop), so it cannot show a product that they would add.
    """
    low, high, product = center - spacing / 2, center + spacing / 2, center - 1.5 * spacing
    cubic = 0.145 / swing_at_p1db(stage) ** 2
    av, gain, _ = chain(stage, ladder, follower, [low, high, product], 0)
    post = gain / av
    tone = abs(av[0] * post[0])
    intermod = 0.75 * cubic * abs(av[0]) ** 2 * abs(av[1]) * abs(post[2])
    pin_side = np.sqrt(tone / intermod)
    zin = pin_impedance(stage, low, av[0])
    source_diff = 2 * pin_side * abs((zin + SOURCE_OHM) / zin)
    return 10 * np.log10(source_diff ** 2 / (8 * 2 * SOURCE_OHM) / 1e-3)
