# Ring inverters at 0.3 um were too slow

The switching pair of each stage was first drawn at 0.3 um, twice the minimum length. With the starving devices made very wide, so that they no longer limited the current, the ring still ran at only 1.5 to 1.8 GHz at tt with no band capacitor switched in. That leaves no room for starving, for the band bank or for the slow corner, where the top of the range must still reach 1.2 GHz.

The cause is the kit pfet, whose threshold near 1 V leaves little overdrive at 1.8 V, together with the self-load of a three-stage ring. Halving the length more than doubled the unstarved speed (3.8 GHz in the same scratch transient at tt).

The switching pair is now at 0.15 um. The devices that set the current and carry the flicker (starving devices, mirror and the vctl input device) stay at 1 um or longer, so the length rule for flicker is kept where it matters. This departs from the 0.3 um figure of the block budget.
