"""The bench around the analog top for the command benches: sources, word drivers and loads."""

import os
from pathlib import Path

from ngshared import Ngspice

ROOT = Path(__file__).resolve().parents[1]
BITS = ("trim_en", "sgn", "mag0", "mag1", "mag2", "mag3", "mag4", "half")
STAGE2 = ("xdut.xchannel.xcore.out2p", "xdut.xchannel.xcore.out2n")
NOMINAL_STEP = 0.82e-3  # V of input a trim level, between 0.72 (fast_hot) and 0.92 mV (slow_cold)


# KLU solves the extracted leaves two to three times faster than Sparse, but .noise gives wrong
# results under it, so a bench that runs .noise asks for sparse.
def deck(vdd, vth, solver="klu", extra=""):
    bits = "\n".join(f"v{bit} {bit}_src 0 pwl(0 0 1 0)\nx{bit} {bit} {bit}_src vdig 0 sg13g2_buf_1" for bit in BITS)
    return f"""* LIPCOM command bench
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/lipcom_channel.sp
.include {ROOT}/spice/lipcom.sp
.param vdd={vdd} vth={vth}
.options {solver}

* supplies and reference; the word drivers have their own supply, and the reference
* source has 1 pF of output capacitance, as a pad and a real source present, without which
* a ramp can stop on a timestep too small at the iref node
vsup vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
iref vdd iref 1u
cref iref 0 1p

* threshold and input, each through 2 kOhm
vthr vth_src 0 {{vth}}
rth vth_src vth 2k
vin in_src 0 dc {{vth}} pwl(0 {{vth}} 1 {{vth}})
rin in_src in 2k

* digital word through kit buffers
{bits}

xdut in vth iref trim_en sgn mag0 mag1 mag2 mag3 mag4 half trig cmp vdd 0 lipcom
cload trig 0 200f
{extra}
.end
"""


class Bench:
    """The analog top loaded once in ngspice, with its word and input under control."""

    def __init__(self, name, solver="klu", extra=""):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vth = float(os.environ.get("SIGNOFF_VTH", "0.98"))
        folder = Path(os.environ["SIGNOFF_DIR"])
        path = folder / f"{name}.sp"
        path.write_text(deck(self.vdd, self.vth, solver, extra))
        self.spice = Ngspice(folder / f"{name}.log")
        self.spice.load(path)

    def word(self, **word):
        for bit, level in word_bits(**word).items():
            volts = level * self.vdd
            self.spice.command(f"alter @v{bit}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]")

    def switch(self, before, after, at=20e-9):
        """Bits that move from the word `before` to the word `after` at time `at`, with 1 ns edges."""
        for bit in BITS:
            a, b = before[bit] * self.vdd, after[bit] * self.vdd
            self.spice.command(f"alter @v{bit}[pwl] = [ 0 {a:.6g} {at:.6g} {a:.6g} {at + 1e-9:.6g} {b:.6g} ]")

    def sweep(self, start, stop, step):
        """A DC sweep of in; the latch keeps its state from point to point."""
        self.spice.command(f"dc vin {start:.6g} {stop:.6g} {step if stop > start else -step:.6g}")
        return self.spice.vector("in"), self.spice.vector("trig")

    def ramp(self, low, high, rate, settle=1e-6):
        """in held at low, ramped to high and back at `rate` V/s; returns in and trig."""
        span = (high - low) / rate
        points = [0, low, settle, low, settle + span, high, settle + 2 * span, low]
        self.spice.command("alter @vin[pwl] = [ " + " ".join(f"{x:.6g}" for x in points) + " ]")
        self.spice.command(f"tran 2n {settle + 2 * span:.6g} 0 10n")
        self.spice.command(f"alter @vin[pwl] = [ 0 {self.vth:.6g} 1 {self.vth:.6g} ]")
        return self.spice.vector("in"), self.spice.vector("trig")


def word_bits(trim_en=0, sgn=0, mag=0, half=0):
    return {"trim_en": trim_en, "sgn": sgn, "half": half} | {f"mag{i}": mag >> i & 1 for i in range(5)}
