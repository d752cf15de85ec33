# Ring ran at reduced swing and tuned backwards

With the mirrored starving devices first sized at 1:1 to 1:2, the top band ran near 1.6 GHz, but the ring nodes swung only from 0.25 to 1.43 V. Over vctl the frequency first fell and then rose again (1.66 GHz at 0.5 V, 1.56 GHz at 1.0 V, in a scratch transient at tt).

The nodes were so lightly loaded that the ring ran near its unstarved speed with too little current to reach the rails. More current then mostly raised the swing instead of the speed.

Each node now has a fixed 5 um x 5 um MIM capacitor and the starving mirrors run at 1:6, so every transition is slewed by the starving current and reaches both rails. The tuning is monotonic in every band from 0.4 to 1.3 V in the ring bench at tt.
