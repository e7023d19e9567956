"""Ratioed-gate proofs."""
