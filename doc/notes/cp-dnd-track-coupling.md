# Extracted pump: the DN dump-gate tracks of paths A and B coupled 3.7 fF

The first drawing with the second pulse inverters gave the new DN nets dnd_a and dnd_b
adjacent tracks at the centre of both bus channels, where dnb_a and dnb_b had met
before. The dnd tracks run on to the last device of their rows, so they run side by
side much further, and the extracted pump (`signoff extract signoff/pump.toml cp`,
2026-12-21) held 3.73 fF between dnd_a and dnd_b. That couples the lone DN pulse of one
path into the other path's dump gate.

A grounded met1 track now stands between the two paths' tracks at the centre of each
bus channel, from the VSS spine to the last device that dnd_a or dnd_b reaches. The
coupling fell to 0.12 fF, and the VSS track added 1 um to each channel.
