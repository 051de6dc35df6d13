Nelba bias block on the gates of the channel's two cores
* ==============================================================================
* bias_ch4.sp : bias lines loaded by eight transconductors
* ==============================================================================

.include $ROOT/benches/bias_lines.inc
.param loads = 8

* line loads, two cores
Xg1    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg2    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg3    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg4    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg5    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg6    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg7    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg8    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm

.end
