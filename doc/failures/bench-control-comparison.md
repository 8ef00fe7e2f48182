# Comparisons in ngspice control lines

The first awake check of trackbw wrote `let awake = a < b & c < d`. ngspice read `<` as input redirection, left `awake` undefined, and the figure failed with "vector awake is not available". The checks now use `lt` and `and`, which ngspice's control language reads as comparisons.
