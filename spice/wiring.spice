* Wire-load factors of the typical corner, read by the macro and column decks. signoff's
* .param lines for the corner come after the deck and win (the last .param of a name
* counts); spice/wiring.txt has the other corners' factors.
.param wire_rbl=1 wire_wbl=1 wire_wblb=1 wire_wwl=1 wire_rwl=1 wire_periphery=1
