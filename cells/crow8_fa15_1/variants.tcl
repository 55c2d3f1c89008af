# sizing and topology variants of crow8_fa15_1, run by make fa15-sizing on its extracted netlist
# sites are those of the drawn cell, or what the change would take in its P row: a second finger of
# MPx and MPp needs two more gates and two more contacts (1.02 um), so 17 sites

set variants {
    drawn {
        devices 15 sites 14 edits {}
    }
    MPx,MPp_1.96 {
        devices 15 sites 17 edits {width MPx 1.96 width MPp 1.96}
    }
    MPx,MPp_2.24 {
        devices 15 sites 17 edits {width MPx 2.24 width MPp 2.24}
    }
    MPx_2.24 {
        devices 15 sites 16 edits {width MPx 2.24}
    }
    MNi_1.0,MPi_0.56 {
        devices 15 sites 14 edits {width MNi 1.0 width MPi 0.56}
    }
    MNo_0.5 {
        devices 15 sites 14 edits {width MNo 0.5}
    }
    MNc2_0.4 {
        devices 15 sites 14 edits {width MNc2 0.4}
    }
    MNp {
        devices 16 sites - edits {add MNp n X bn A 0.74}
    }
    kill,generate {
        devices 17 sites - edits {rewire MNc2 A k add MNk n k bn VSS 0.74 rewire MPc2 A g add MPg p g bn VDD 1.12}
    }
    kill,generate,MNp {
        devices 18 sites - edits {rewire MNc2 A k add MNk n k bn VSS 0.74 rewire MPc2 A g add MPg p g bn VDD 1.12
            add MNp n X bn A 0.74}
    }
}
