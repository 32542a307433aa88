"""Array cells built from row cells."""
