"""ninecornercomp: sizing and measurement scripts of the comparator macro."""
