"""Loncaf measurement scripts: raw-file reading, filter fitting, noise, THD, settling."""
