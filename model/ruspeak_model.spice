* ==============================================================================
* ruspeak_model.spice  the behavioural chain of eleven stages
* ==============================================================================
* Each stage's card (stage0 .. stage10, model ruspeak_stage) comes from the fit at the corner in
* use: the model bench writes them to stages.inc in its run folder. stage0 carries the input
* termination in rin and cin; stage10 is the driver into the 100 ohm, 100 fF load.

.subckt ruspeak_model inp inn outp outn

* input stage
n0  inp inn s1p  s1n  stage0

* gain cells
n1  s1p s1n s2p  s2n  stage1
n2  s2p s2n s3p  s3n  stage2
n3  s3p s3n s4p  s4n  stage3
n4  s4p s4n s5p  s5n  stage4
n5  s5p s5n s6p  s6n  stage5
n6  s6p s6n s7p  s7n  stage6
n7  s7p s7n s8p  s8n  stage7
n8  s8p s8n s9p  s9n  stage8
n9  s9p s9n s10p s10n stage9

* output driver
n10 s10p s10n outp outn stage10
.ends ruspeak_model
