"""Topkern."""
