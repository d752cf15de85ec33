# LVT implant gaps in the follower row

The first drawing of the whole pump failed rule lvtn.2 of KLayout's deck (lvtn spacing
of at least 0.38 um) at three places in the follower row, while Magic's rules passed
it. Each lvt device (xbp, xbn, xap, xan) had its own lvtn rectangle 0.18 um beyond its
diffusion, and the devices stand 0.4 um apart, which left gaps of 0.04 um.

One lvtn rectangle now covers the whole run of lvt devices in a row, and a
standard-threshold device that follows in the same row starts 0.8 um after it. `signoff run
signoff/pump.toml --only drc,lvs` then passed in both decks.
