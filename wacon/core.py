"""Bench-side circuit around the whole core."""

SOURCE_OHMS = 1000
EDGE = 1e-9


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
