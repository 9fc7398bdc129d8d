"""Two-stage current-source models (CSMs) of sequential-cell arcs."""
