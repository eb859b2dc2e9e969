# Preamplifier benches

This folder holds the ngspice decks and command benches of the preamplifier (pulse, noise, loop, psrr, leakage and step). None is written yet, and `signoff/pending` lists them.
