"""Utpix: a dense standard-cell library for IHP SG13G2, and the tools that build it."""
