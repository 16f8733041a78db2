.subckt fuse top bottom r=2k
* r is 2k intact and 200k blown, the low end of the blown range

* BODY
rbody top bottom {r}

* POLY TO SUBSTRATE
* about 3 fF for the link and its contact heads, half at each end. The model has no
* substrate pin, so the capacitors return to ground.
ctop top 0 1.5f
cbottom bottom 0 1.5f

.ends
