# Own checks

This folder holds the isolation check and the layout margin script. Neither is written yet, and `signoff/pending` lists both.
