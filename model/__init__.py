"""Arkpeak lane model."""

from model.blocks import ModelError  # noqa: F401
