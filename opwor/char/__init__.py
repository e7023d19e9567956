"""Opwor characteriser."""
