"""Dowtune's model of errors and noise: the filter, the replica's search and the output noise."""
