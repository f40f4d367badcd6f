"""Specification tables (blocks/<name>/spec.yaml) and the checker that holds measured figures against them."""
