"""Datasheet tables and typical curves from a sign-off run: python3 -m griva.datasheet corners|write."""

from griva.datasheet.cli import main

__all__ = ["main"]
