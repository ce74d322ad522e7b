"""Lanvara measurements, trim searches and benches."""
