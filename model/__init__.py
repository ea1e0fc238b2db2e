"""Bitline development and read-failure model of the column."""
