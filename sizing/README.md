# Sizing

This folder holds the sizing script and its sweep decks. The script is not written yet, and `signoff/pending` lists it.
