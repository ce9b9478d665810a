import math
from dataclasses import asdict, dataclass

import numpy as np

from model.budget import tia_coefficients


@dataclass
class Channel:
    """The channel as a cascade: TIA, CS pair, followers, and the offset and output loops as
    high-passes.

    The TIA is the second-order transimpedance of "Predictive design space exploration of maximum
    bandwidth CMOS photoreceiver preamplifiers", Section 2, with Cx and Cy everything at its input
    and output nodes. Frequencies are in Hz, the offset in volts at the follower outputs."""
    av: float
    ro: float
    rf: float
    cx: float
    cy: float
    cm: float
    pair_gain: float
    pair_pole: float
    follower_gain: float
    follower_pole: float
    offset_corner: float
    drop_corner: float
    output_corner: float = 0.0
    offset: float = 0.0

    # TIA
    def coefficients(self):
        return tia_coefficients(self.av, self.ro, self.rf, self.cx, self.cy, self.cm)

    @property
    def zg0(self):
        return self.coefficients()[0]

    @property
    def f0(self):
        return 1 / (2 * math.pi * math.sqrt(self.coefficients()[3]))

    @property
    def q(self):
        _, _, b1, b2 = self.coefficients()
        return math.sqrt(b2) / b1

    def tia(self, f):
        zg0, a1, b1, b2 = self.coefficients()
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (zg0 + a1 * s) / (1 + b1 * s + b2 * s ** 2)

    # POST-AMPLIFIER AND LOOP
    def pair(self, f):
        return self.pair_gain / (1 + 1j * np.asarray(f, dtype=float) / self.pair_pole)

    def follower(self, f):
        return self.follower_gain / (1 + 1j * np.asarray(f, dtype=float) / self.follower_pole)

    def offset_loop(self, f):
        s = 1j * np.asarray(f, dtype=float)
        return s / (s + self.offset_corner)

    def output_loop(self, f):
        s = 1j * np.asarray(f, dtype=float)
        return s / (s + self.output_corner)

    def transimpedance(self, f):
        return self.tia(f) * self.pair(f) * self.follower(f) * self.offset_loop(f) * self.output_loop(f)

    def factors(self):
        """Gain, zeros and poles (rad/s) of the transimpedance, for the time-domain response."""
        zg0, a1, b1, b2 = self.coefficients()
        poles = list(np.roots([b2, b1, 1.0]))
        wp = 2 * math.pi * self.pair_pole
        wf = 2 * math.pi * self.follower_pole
        poles += [-wp, -wf]
        zeros = []
        # a loop at a rail, with a corner of 0, has no high-pass
        for corner in (self.offset_corner, self.output_corner):
            if corner > 0:
                poles.append(-2 * math.pi * corner)
                zeros.append(0.0)
        gain = self.pair_gain * wp * self.follower_gain * wf
        # Cm's feed-forward zero lies far out, and is dropped where it cannot be told from infinity
        zero = -zg0 / a1 if a1 != 0 else math.inf
        if abs(zero) < 1e3 * max(abs(p) for p in poles):
            zeros.append(zero)
            gain *= a1 / b2
        else:
            gain *= zg0 / b2
        return gain, zeros, poles

    # NOISE
    def output_noise(self, f, tia_density, pair_density, follower_density):
        """Output noise density of the cascade from each block's own simulated density.

        tia_density is the noise at the main TIA output, pair_density that of pm - pd with the
        main TIA output shorted (so it holds the dummy side), follower_density that of
        outp - outn with pm and pd shorted. The loop's high-pass is already in the TIA's density."""
        post = np.abs(self.follower(f)) ** 2
        return (np.asarray(tia_density) * np.abs(self.pair(f)) ** 2 * post
                + np.asarray(pair_density) * post + np.asarray(follower_density))

    # TRANSIMPEDANCE LIMIT
    def amplifier_bandwidth(self):
        return 1 / (2 * math.pi * self.ro * self.cy)

    def transimpedance_limit(self, f3db):
        """Sackinger's R_T <= A f_A / (2 pi C_T f^2) at the TIA's own bandwidth f3db."""
        return self.av * self.amplifier_bandwidth() / (2 * math.pi * self.cx * f3db ** 2)

    def as_dict(self):
        return asdict(self)
