"""The trim search of np_ctrl, step for step, for benches that drive the comparator themselves."""

VOTES = 7
FULL_SCALE = 15


def majority(decisions):
    if len(decisions) != VOTES or any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"a decision takes {VOTES} votes of 0 or 1, not {decisions}")
    return int(sum(decisions) > VOTES // 2)


def search(set_code, vote):
    """Sign from the majority of 7 votes at code 0, then each magnitude bit from the top.

    A bit is set before its 7 votes and cleared when their majority differs from the sign. The votes follow each
    code move with no evaluation left out, as np_ctrl takes them. set_code(sign, magnitude) moves the code and
    vote() returns one evaluation's decision. Returns the code and whether it ended at full scale.
    """
    set_code(0, 0)
    sign = majority([vote() for _ in range(VOTES)])
    magnitude = 0
    for bit in (8, 4, 2, 1):
        magnitude |= bit
        set_code(sign, magnitude)
        if majority([vote() for _ in range(VOTES)]) != sign:
            magnitude &= ~bit
    set_code(sign, magnitude)
    return sign, magnitude, magnitude == FULL_SCALE
