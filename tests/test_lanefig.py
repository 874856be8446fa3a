"""Tests of the lane's segment combination (py/ilink/lanefig.py)."""
import pytest

from ilink import lanefig


def seg(errors=0, bits=256, lat=60.0, he=0.08, ho=0.07, we=0.6, wo=0.55, e=15.0, iv=55.0, il=5.0,
        ea=1.0, ee=0, ec=24):
    return {"errors": errors, "bits": bits, "latency_bits": lat, "eye_height_even": he,
            "eye_height_odd": ho, "eye_width_even": we, "eye_width_odd": wo, "energy": e,
            "ivcc_ma": iv, "ivddl_ma": il, "e_agree": ea, "e_errors": ee, "e_checked": ec}


def test_errors_and_bits_add_up():
    out = lanefig.combine([seg(errors=1, bits=256), seg(errors=2, bits=250)])
    assert out["errors"] == 3
    assert out["bits"] == 506


def test_worst_eye_in_both_orders():
    a = seg(he=0.050, ho=0.090, we=0.40, wo=0.70)
    b = seg(he=0.080, ho=0.030, we=0.65, wo=0.36)
    for order in ([a, b], [b, a]):
        out = lanefig.combine(order)
        assert out["eye_height_even"] == pytest.approx(0.050)
        assert out["eye_height_odd"] == pytest.approx(0.030)
        assert out["eye_width_even"] == pytest.approx(0.40)
        assert out["eye_width_odd"] == pytest.approx(0.36)


def test_closed_eye_is_the_worst():
    out = lanefig.combine([seg(he=0.05), seg(he=-0.02)])
    assert out["eye_height_even"] == pytest.approx(-0.02)


def test_energy_is_the_mean_not_the_sum():
    out = lanefig.combine([seg(e=14.0), seg(e=16.0)])
    assert out["energy"] == pytest.approx(15.0)


def test_empty_missing_and_inconsistent_fail():
    with pytest.raises(ValueError):
        lanefig.combine([])
    bad = seg()
    del bad["eye_width_odd"]
    with pytest.raises(ValueError):
        lanefig.combine([seg(), bad])
    with pytest.raises(ValueError):
        lanefig.combine([seg(lat=60.0), seg(lat=62.0)])


def test_worst_segment_is_named_in_both_orders():
    a = seg(he=0.050, ho=0.090)
    b = seg(he=0.080, ho=0.030)
    assert lanefig.combine([a, b])["worst_segment"]["eye_height_even"] == 0
    assert lanefig.combine([b, a])["worst_segment"]["eye_height_even"] == 1
    assert lanefig.combine([a, b])["worst_segment"]["eye_height_odd"] == 1


def test_error_slicer_agreement_is_the_worse_segments_in_both_orders():
    a = seg(ea=21 / 24, ee=3, ec=24)
    b = seg(ea=22 / 22, ee=0, ec=22)
    for order, worst in (([a, b], 0), ([b, a], 1)):
        out = lanefig.combine(order)
        assert out["e_agree"] == pytest.approx(21 / 24)
        assert out["worst_segment"]["e_agree"] == worst
        assert out["e_errors"] == 3 and out["e_checked"] == 46
    bad = seg()
    del bad["e_agree"]
    with pytest.raises(ValueError):
        lanefig.combine([seg(), bad])


@pytest.mark.parametrize("key", ["eye_height_even", "energy", "errors", "e_agree"])
def test_nan_figure_raises(key):
    bad = seg()
    bad[key] = float("nan")
    with pytest.raises(ValueError):
        lanefig.combine([seg(), bad])


def test_an_unjudged_segment_leaves_no_agreement_in_both_orders():
    """A segment whose error check had too few clear decisions: no agreement is combined (whatever the other
    segment's), the reason names the segment; the other figures stand."""
    a = seg(ea=21 / 24, ee=3, ec=24)
    b = seg(he=0.05)
    for k in ("e_agree", "e_errors", "e_checked"):
        del b[k]
    b["e_unjudged"] = "at most 18 error decisions lie more than 20 mV from the threshold"
    for order, i in (([a, b], 1), ([b, a], 0)):
        out = lanefig.combine(order)
        assert "e_agree" not in out and "e_errors" not in out
        assert out["e_unjudged"] == "segment %d: %s" % (i, b["e_unjudged"])
        assert out["eye_height_even"] == pytest.approx(0.05) and out["worst_segment"]["eye_height_even"] == i
    for bad_reason in ("", 0, None):
        c = dict(b, e_unjudged=bad_reason)
        with pytest.raises(ValueError):
            lanefig.combine([a, c])
