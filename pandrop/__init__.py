"""Pandrop design scripts: gm/ID tables, amplifier sizing, measurements."""
