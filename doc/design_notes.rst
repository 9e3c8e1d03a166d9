Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix.

