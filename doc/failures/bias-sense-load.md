# Start-up sense load drew current while running

The start-up's sense load was first a single 0.42/20 PMOS with its gate on VSSA. A scratch transient at tt showed it drawing about 1.3 µA whenever the loop ran, because its full gate drive stays on after start-up. The load is now two 0.42/20 devices in series with their gates on VBN, which still turn on hard on a dead loop (VBN at VSSA) and draw 0.2 to 0.5 µA across the three corners once VBN is up.
