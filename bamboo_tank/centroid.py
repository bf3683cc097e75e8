# Common-centroid unit row


def common_centroid_row(c1_units, c2_units):
    """Names of the units along the active row, mirror pairs about its centre.

    C1 units hold the middle, alternating n and p; C2 units follow in the order
    p n n p, so each capacitor of each side has its centroid at the centre.
    """
    for count in (c1_units, c2_units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise ValueError(f"unit counts per side must be even and at least 2, not {c1_units} and {c2_units}")
    inner = [("c1n", "c1p")[k % 2] for k in range(c1_units)]
    outer = [("c2p", "c2n", "c2n", "c2p")[k % 4] for k in range(c2_units)]
    half = inner + outer
    return list(reversed(half)) + half


def centroid_offset(row, name):
    """Distance in pitches of a capacitor's centroid from the row's centre."""
    places = [index for index, unit in enumerate(row) if unit == name]
    if not places:
        raise ValueError(f"the row has no unit {name}")
    return sum(places) / len(places) - (len(row) - 1) / 2
