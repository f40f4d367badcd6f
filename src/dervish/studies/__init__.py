"""Design studies: measurements behind a sizing decision, each written to a short report."""
