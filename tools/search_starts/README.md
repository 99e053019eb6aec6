# Start files of the conversion searches

Each file is the start population of one search that `doc/nbti_half.rst` records, in the format that
`tools/conversion_search.py` writes to `build/conversion_search/search_SEED.json`: a list of
(score, candidate, figures). They were written by that script, or put together from its output as the
attempt describes, and are committed so that the recorded commands can be run again.
