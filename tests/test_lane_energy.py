import numpy as np
import pytest

from benches import lane, measure

BOARD = 0.7
PACKAGE_OHMS = 0.2
GROUP_MA = {"clock": 5.0, "cmos": 2.0, "cml": 6.0, "driver": 15.0}
TERM_MA = 4.0
START, STOP = 1e-9, 9e-9


def waves(ripple_ma=0.0):
    """Lane supply waves with known currents. The clock group carries a 1 GHz ripple."""
    t = np.linspace(0.0, 10e-9, 4001)
    currents = {group: np.full(t.size, value * 1e-3) for group, value in GROUP_MA.items()}
    currents["clock"] = currents["clock"] + ripple_ma * 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    board = sum(currents.values())
    vdd = BOARD - PACKAGE_OHMS * board
    result = {
        "time": t,
        "v(vdd_board)": np.full(t.size, BOARD),
        "i(vsupply)": -board,
        "v(vdd)": vdd,
        "v(vterm)": np.full(t.size, BOARD),
        "i(vterm)": np.full(t.size, -TERM_MA * 1e-3),
    }
    for group, current in currents.items():
        result[f"i(vsense_{group})"] = current
    return result


def pj_bit(watts):
    return watts / lane.BIT_RATE * 1e12


def test_items_of_known_currents():
    total, items, error = lane.energy_breakdown(waves(), START, STOP)
    board = sum(GROUP_MA.values()) * 1e-3
    vdd = BOARD - PACKAGE_OHMS * board
    for group, value in GROUP_MA.items():
        assert items[group] == pytest.approx(pj_bit(vdd * value * 1e-3), rel=1e-9)
    assert items["package"] == pytest.approx(pj_bit(PACKAGE_OHMS * board ** 2), rel=1e-9)
    assert items["termination"] == pytest.approx(pj_bit(BOARD * TERM_MA * 1e-3), rel=1e-9)
    assert total == pytest.approx(pj_bit(BOARD * (board + TERM_MA * 1e-3)), rel=1e-9)
    assert abs(error) < 1e-9
    # 28 mA at 0.7 V and 4 mA of termination over 16 Gb/s
    assert total == pytest.approx(1.4, rel=1e-9)
    assert set(items) == set(GROUP_MA) | {"package", "termination"}


def test_own_energy_leaves_out_the_far_end():
    total, items, _ = lane.energy_breakdown(waves(), START, STOP)
    # 28 mA from the 0.7 V board supply over 16 Gb/s, the 4 mA of termination left out
    assert lane.own_energy(items) == pytest.approx(1.225, rel=1e-9)
    assert lane.own_energy(items) == pytest.approx(total - items["termination"], rel=1e-9)


def test_own_energy_needs_the_termination_item():
    _, items, _ = lane.energy_breakdown(waves(), START, STOP)
    del items["termination"]
    with pytest.raises(lane.LaneError):
        lane.own_energy(items)


def test_package_loss_takes_the_ripple():
    # mean of R*i^2 holds the ripple's R*a^2/2, which mean(v)*mean(i) would drop
    total, items, error = lane.energy_breakdown(waves(ripple_ma=10.0), START, STOP)
    board = sum(GROUP_MA.values()) * 1e-3
    expected = PACKAGE_OHMS * (board ** 2 + 0.5 * 0.01 ** 2)
    assert items["package"] == pytest.approx(pj_bit(expected), rel=1e-4)
    assert abs(error) < 1e-6


@pytest.mark.parametrize("group", sorted(GROUP_MA))
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_group_off_by_a_factor_fails_the_sum(group, scale):
    data = waves()
    data[f"i(vsense_{group})"] = data[f"i(vsense_{group})"] * scale
    with pytest.raises(lane.LaneError, match="add up"):
        lane.energy_breakdown(data, START, STOP)


def test_unmetered_current_fails_the_sum():
    # 0.5 mA drawn from vdd past every meter
    data = waves()
    data["i(vsupply)"] = data["i(vsupply)"] - 0.5e-3
    with pytest.raises(lane.LaneError, match="add up"):
        lane.energy_breakdown(data, START, STOP)


def test_meter_with_the_wrong_sign_fails():
    data = waves()
    data["i(vsense_cmos)"] = -data["i(vsense_cmos)"]
    with pytest.raises(measure.MeasureError, match="negative"):
        lane.energy_breakdown(data, START, STOP)


@pytest.mark.parametrize("name", ["v(vdd)", "i(vsense_clock)", "i(vsupply)", "i(vterm)"])
def test_missing_vector_fails(name):
    data = waves()
    del data[name]
    with pytest.raises(lane.LaneError, match="without"):
        lane.energy_breakdown(data, START, STOP)


def test_garbled_vector_fails():
    data = waves()
    data["i(vsense_driver)"] = data["i(vsense_driver)"].copy()
    data["i(vsense_driver)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        lane.energy_breakdown(data, START, STOP)
    data = waves()
    data["v(vdd)"] = data["v(vdd)"][:-5]
    with pytest.raises(measure.MeasureError):
        lane.energy_breakdown(data, START, STOP)


# Supply wiring of the lane top and the deck

def subckt_ports(path, name):
    words = []
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
            words += fields[2:]
        elif inside and fields and fields[0] == "+":
            words += fields[1:]
        elif inside:
            break
    return [word for word in words if "=" not in word]


def instances(path):
    """Instance lines of a netlist with their continuation lines joined."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def test_every_block_sits_in_exactly_one_group():
    top = lane.ROOT / "circuits" / "arkpeak_tx.sp"
    supplies = set(lane.SUPPLY_GROUPS.values())
    assert supplies <= set(subckt_ports(top, "arkpeak_tx"))
    assert "vdd" not in subckt_ports(top, "arkpeak_tx")
    groups = {}
    for fields in instances(top):
        if not fields[0].lower().startswith("x"):
            continue
        assert "vdd" not in fields
        on = [node for node in fields[1:] if node in supplies]
        assert len(on) == 1, fields[0]
        groups.setdefault(on[0], set()).add(fields[-1] if "=" not in fields[-1] else fields[-2])
    assert groups == {
        "vdd_clk": {"clk_rx", "clk_buffer", "divider", "dcc_det"},
        "vdd_cmos": {"mux_8to4", "mux_4to2", "tap_retimer"},
        "vdd_cml": {"tap_slice"},
        "vdd_tx": {"driver", "tap_dac", "bias", "pad_esd", "decap"},
    }


def test_deck_meters_every_current_from_vdd(tmp_path):
    corner = {"vdd": 0.7, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"pre": 0, "main": 45, "post": 18, "dcc": 32}
    for stiff in (False, True):
        deck = tmp_path / "lane.cir"
        lane.write_deck(corner, [0, 1] * 136, codes, stiff, deck)
        lines = instances(deck)
        on_vdd = sorted(fields[0] for fields in lines if "vdd" in fields[1:3]
                        or (fields[0].lower().startswith("x") and "vdd" in fields))
        assert on_vdd == ["Rpkg"] + sorted(f"Vsense_{group}" for group in lane.SUPPLY_GROUPS)
        for group, port in lane.SUPPLY_GROUPS.items():
            assert [f"Vsense_{group}", "vdd", port, "0"] in lines

        # the lane's supply ports land on the nodes of the same name
        top = lane.ROOT / "circuits" / "arkpeak_tx.sp"
        ports = subckt_ports(top, "arkpeak_tx")
        instance = next(fields for fields in lines if fields[0] == "Xtx")
        assert instance[-1] == "arkpeak_tx"
        nodes = dict(zip(ports, instance[1:-1]))
        assert len(instance) - 2 == len(ports)
        for port in lane.SUPPLY_GROUPS.values():
            assert nodes[port] == port
        assert nodes["vss"] == "0"
        assert nodes["dcc5"] == "vdd_clk" and nodes["main0"] == "vdd_tx"
        assert nodes["bias_en"] == "vdd_tx"
