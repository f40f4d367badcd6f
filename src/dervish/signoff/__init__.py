"""Sign-off steps: netgen comparison, DRC, LVS, extraction."""
