Nelba bias block on the transconductors' gates
* ==============================================================================
* bias.sp : bias block on the four transconductors of one core
* ==============================================================================

.include $ROOT/benches/bias_lines.inc

* line loads
Xg1    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg2    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg3    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm
Xg4    inp  inn  outp outn outp outn vcm vbp vbn vgb on on on vddl 0 nelba_gm

.end
