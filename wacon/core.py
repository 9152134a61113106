"""The whole core as the benches instantiate it, and the bench-side circuit around it."""

from . import stimulus

SOURCE_OHMS = 1000
EDGE = 1e-9
# Print step of the core's transients, which ngspice also takes as the largest time step. 0.1 ns
# changed no code and moved no ladder step by more than 50 uV, and took five times as long.
TIME_STEP = "0.5n"
# The default charge tolerance of 10 fC and reltol of 1e-3 let the sampler's turn-off err by tenths
# of a femtocoulomb, which moved the gain read on a 20 mV input by 0.05%. With chgtol 1e-16 the
# gain matched a run at 1e-17 within 0.001% in a sixth less time.
TOLERANCES = ".options reltol=1e-4 chgtol=1e-16"


def core_ports():
    return " ".join(["sample", "ladder_rst", "cmp_clk", *stimulus.dac_lines(), "cmp"])


def core_instance():
    """The core, which must be the first instance of every deck that feeds the pins (mismatch draws follow it)."""
    return f"xadc vinp vinn vrefp vrefn vcm vdda vddd 0 {core_ports()} wl_adc"


def input_sources(levels):
    """Differential input through 1 kohm a side. levels holds (time, volts) steps, common mode vcm."""
    def pwl(sign):
        def level(volts):
            return f"{{vcm+({sign * volts / 2:.9g})}}"

        points = [f"0 {level(levels[0][1])}"]
        for (_, before), (time, volts) in zip(levels, levels[1:]):
            points.append(f"{time:.6g} {level(before)} {time + EDGE:.6g} {level(volts)}")
        return " ".join(points)

    return [f"vinp vinp_source 0 pwl({pwl(1)})", f"rinp vinp_source vinp {SOURCE_OHMS}",
            f"vinn vinn_source 0 pwl({pwl(-1)})", f"rinn vinn_source vinn {SOURCE_OHMS}"]
