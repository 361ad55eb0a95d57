import pytest

from rodmin.sizing import tree16
from rodmin.sizing.conditions import READ_GRID, READ_MARGIN, RELEASE_MARGIN, RELEASE_TRIAL

CORNERS = {"fast": object(), "slow": object()}


def linear(base, slope):
    """Release delays that grow by slope (s a load) from base ({corner: s}) on every layer."""
    def delays(sizes, corner):
        name = next(key for key, value in CORNERS.items() if value is corner)
        return {layer: base[name] + slope[name] * sizes["release_loads"][f"layer{layer}"] for layer in (1, 2, 3)}
    return delays


@pytest.mark.parametrize("base, slope", [({"fast": 1e-9, "slow": 2e-9}, {"fast": 0.5e-9, "slow": 1e-9}),
                                         ({"fast": 2e-9, "slow": 1e-9}, {"fast": 1e-9, "slow": 0.5e-9})])
def test_release_loads_cover_the_slowest_need_in_either_order(monkeypatch, base, slope):
    monkeypatch.setattr(tree16, "release_delays", linear(base, slope))
    required = {"fast": {1: 2e-9, 2: 3e-9, 3: 4e-9}, "slow": {1: 2.5e-9, 2: 3e-9, 3: 6e-9}}
    loads, found = tree16.size_release({}, CORNERS, required)
    for layer, count in loads.items():
        for name in CORNERS:
            assert found[name][layer] >= RELEASE_MARGIN * required[name][layer]
        assert any(base[name] + slope[name] * (count - 1) < RELEASE_MARGIN * required[name][layer]
                   for name in CORNERS) or count == 0


def test_release_load_count_by_hand(monkeypatch):
    # 1 ns with no load and 0.5 ns a load: 1.2 times 3 ns needs 5.2 loads, so 6
    monkeypatch.setattr(tree16, "release_delays", linear({"fast": 1e-9, "slow": 1e-9},
                                                          {"fast": 0.5e-9, "slow": 0.5e-9}))
    loads, _ = tree16.size_release({}, CORNERS, {name: {1: 3e-9, 2: 3e-9, 3: 3e-9} for name in CORNERS})
    assert RELEASE_MARGIN == 1.2 and loads == {1: 6, 2: 6, 3: 6}


def test_loads_that_do_not_lengthen_the_delay_fail(monkeypatch):
    monkeypatch.setattr(tree16, "release_delays", linear({"fast": 1e-9, "slow": 1e-9}, {"fast": 0.0, "slow": 0.0}))
    with pytest.raises(ValueError, match="do not lengthen"):
        tree16.size_release({}, CORNERS, {name: {1: 3e-9, 2: 3e-9, 3: 3e-9} for name in CORNERS})


def test_delay_that_stays_short_fails(monkeypatch):
    calls = []

    def delays(sizes, corner):
        calls.append(sizes["release_loads"])
        count = sizes["release_loads"]["layer1"]
        # Straight at the two trial counts, then flat: the count found never gets there.
        return {layer: 1e-9 * (1 + min(count, RELEASE_TRIAL) / RELEASE_TRIAL) for layer in (1, 2, 3)}
    monkeypatch.setattr(tree16, "release_delays", delays)
    with pytest.raises(ValueError, match="no release loads"):
        tree16.size_release({}, CORNERS, {name: {1: 5e-9, 2: 1e-9, 3: 1e-9} for name in CORNERS})


@pytest.mark.parametrize("times", [(300e-9, 410e-9), (410e-9, 300e-9)])
def test_read_time_is_the_longest_valid_time_with_its_margin(monkeypatch, times):
    values = iter(times * len(tree16.read_cases()))
    monkeypatch.setattr(tree16, "valid_time", lambda sizes, corner, currents, step: next(values))
    found, table = tree16.read_time({}, CORNERS)
    assert found == pytest.approx(READ_GRID * -(-READ_MARGIN * 410e-9 // READ_GRID))
    assert max(max(rows.values()) for rows in table.values()) == pytest.approx(410)


def test_read_cases_are_the_slow_ones():
    names = [name for name, _ in tree16.read_cases()]
    assert names == ["first_0_1ua", "second_0_1ua_up", "ties_0_1ua", "level_0_1ua_steps", "second_0_1ua_down",
                     "level_0_1ua_tied"]


def test_in_parallel_keeps_the_order():
    assert tree16.in_parallel(lambda value: value * value, [3, 1, 2]) == [9, 1, 4]


def test_read_cases_run_at_the_select_bench_step():
    from rodmin import benches
    from rodmin.sizing.conditions import READ_STEP
    assert READ_STEP == pytest.approx(float(benches.SELECT_STEP.removesuffix("n")) * 1e-9)
