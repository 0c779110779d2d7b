"""Hdl21 generators of the sensor."""
