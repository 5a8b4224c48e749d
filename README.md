# Design notes

Each note records one design failure met while building Micora: what was seen, the cause and the fix,
with the run that showed it. Notes from the first cut that the second cut replaced say so in their
status line and are kept for the history of the design. A first-cut note without such a line
describes a block whose fix the second cut kept or changed without a new failure; its sizes may be
out of date.

| Note | What failed | Status |
|---|---|---|

