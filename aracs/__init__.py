"""Aracs current sensor and its layout primitives."""
