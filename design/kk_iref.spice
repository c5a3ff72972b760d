* kk_iref: placeholder until the reference is drawn up

.subckt kk_iref store vss nbias
rplace store nbias 1g
rplace2 nbias vss 1g
.ends
