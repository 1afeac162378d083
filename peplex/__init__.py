"""Peplex receiver front end: design scripts, measurements and production trim."""
