"""Fast tier: where layout faults can be planted, read from a small hand-written .mag."""
def test_tracks_and_fault_places_from_a_mag(cases):
    from urvik import layout_faults as lf
    mag = cases / "layout" / "two_tracks.mag"
    t = lf.tracks(mag)
    assert (t["A"].x1, t["A"].x2, t["A"].cuts) == (0, 1000, [128, 828])
    assert (t["B"].x1, t["B"].x2) == (0, 1000)            # joined across its via2
    c = lf.candidates(mag)
    shorts = [f.where for f in c["short"]]
    assert any(w.startswith("A-B") for w in shorts)       # side by side (120 units apart)
    assert not any(w.startswith(("A-C", "B-C")) for w in shorts)  # C is 420 units away: not side by side
    opens = {f.where.split()[0] for f in c["open"]}
    assert opens == {"A", "B"}                            # C has no connection to cut between
    assert all("erase metal3" in f.edits[0] for f in c["open"])
    assert all(f.check == "DRC" and "paint metal3" in f.edits[0] for f in c["spacing"])
