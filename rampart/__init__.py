"""rampart-lna measurements and models."""
