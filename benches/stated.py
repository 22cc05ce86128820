"""Figures that one bench states for another at each locked corner."""

# Dip of the main tail at main 63 during the edges (the predriver bench's xmain_hi case, tail
# between edges less its lowest). The mismatch bench takes it off its static main tail at
# main 63, and the row predriver_tail_dip_stated holds the predriver bench's own dip to it, so
# that the figure there cannot go stale. Rounded up to 5 mV from signoff sim runs of the
# predriver bench with the driver's 2 pF main tail capacitor on the working tree after commit
# 179c3d4 (0.0380, 0.0255 and 0.0484 V at tt, ss and ff, schematic; mismatch document, section
# "Headroom at the edges"), so that a small change of wire load or solver does not fail the
# row while the mismatch bench stays on the safe side.
TAIL_DIP_V = {"tt": 0.040, "ss": 0.030, "ff": 0.050}

# Lowest pad of the lane over its compared PRBS7 bits, channel reflections, undershoot and
# the channel's DC drop included. The mismatch bench moves it with its DC output low at main
# 63, and the row lane_output_low_stated holds the lane's own lowest pad at or above it.
# Rounded down to 5 mV from the clean-clone CI run of commit 3e2ec9a (0.3516, 0.3552 and
# 0.3535 V at tt, ss and ff, schematic), on its circuits: 256-fin DAC cells, 13-fin driver
# pairs and the bias loops at their targets.
LANE_OUTPUT_LOW_V = {"tt": 0.350, "ss": 0.355, "ff": 0.350}


def beside(name, value, table, corner):
    """A figure's stated value at the corner and the figure less it, as NAME_stated_v and
    NAME_over_stated_v; nothing at a corner with none stated."""
    stated = table.get(corner)
    if stated is None:
        return {}
    return {f"{name}_stated_v": stated, f"{name}_over_stated_v": value - stated}
