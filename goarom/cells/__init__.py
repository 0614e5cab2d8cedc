"""Leaf cell generators."""
