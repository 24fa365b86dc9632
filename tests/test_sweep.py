from benches import sweep


def codes_from(rule):
    return {(gain, level): rule(gain, level) for gain in sweep.GAINS for level in sweep.LEVELS}


def test_rising_codes_have_no_reversal():
    assert sweep.reversals(codes_from(lambda gain, level: int(16 + level * 1e4 * (gain + 2)))) == 0


def test_one_swapped_pair_counts_in_both_directions():
    codes = codes_from(lambda gain, level: int(16 + level * 1e4 * (gain + 2)))
    codes[3, sweep.LEVELS[1]], codes[3, sweep.LEVELS[2]] = codes[3, sweep.LEVELS[2]], codes[3, sweep.LEVELS[1]]
    assert sweep.reversals(codes) >= 1
    codes = codes_from(lambda gain, level: int(16 + level * 1e4 * (9 - gain)))
    assert sweep.reversals(codes) == 7 * len(sweep.LEVELS)


def test_equal_codes_are_a_reversal():
    assert sweep.reversals(codes_from(lambda gain, level: 16)) == 7 * 3 + 8 * 2
