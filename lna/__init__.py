"""The programmable LNA: its description, sizing and sensitivity study."""
