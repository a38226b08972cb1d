"""Phase-domain model of the transmit clock loop, fed from the loop bench's block measurements."""
