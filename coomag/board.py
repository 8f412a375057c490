# =============================================================================
# board.py  bench references of the converter's board
# =============================================================================
REFP_V = 0.98
REFN_V = 0.82
VCM_V = 0.90
SOURCE_OHMS = 100.0
DECOUPLING = "10n"


def references():
    """Deck lines of refp, refn and vcm, each from its source through 100 Ohm with board decoupling."""
    lines = []
    for pin, volts in (("refp", REFP_V), ("refn", REFN_V), ("vcm", VCM_V)):
        lines += [f"{'v' + pin:<8} {pin + '_in':<8} 0        {volts:.2f}",
                  f"{'r' + pin:<8} {pin + '_in':<8} {pin:<8} {SOURCE_OHMS:g}",
                  f"{'c' + pin:<8} {pin:<8} 0        {DECOUPLING}"]
    return "\n".join(lines)
