# ============================================================================
# decode.py   Segment code to switch word
# ============================================================================

SEGMENTS     = 4
BITS         = 5
SEGMENT_FULL = (1 << BITS) - 1
CODE_MAX     = SEGMENTS * (1 << BITS) - 1


def segment_values(code):
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code!r} outside 0..{CODE_MAX}")

    segment, value = int(code) >> BITS, int(code) & SEGMENT_FULL
    return [SEGMENT_FULL] * segment + [value] + [0] * (SEGMENTS - 1 - segment)


def switch_word(code):
    return tuple((value >> n) & 1 for value in segment_values(code) for n in range(BITS))


def units(code):
    return sum(segment_values(code))
