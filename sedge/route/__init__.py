"""The router: the trunk-and-drop model of one placement, in the files of its steps.

geometry   rule values in grid units, the shapes, and the spacing test between two shapes
strips     diffusion, gate lines and the contact choices of each strip; the placement's terms
options    the choices of the model: trunk arrangements, contacts, links, jogs, straps, jumpers
conflicts  the conflict table: the rules stated between choices, and the least Metal1 area
solve      the Router, which builds the model from the two steps before, solves and extracts it

The Router joins the choice and conflict steps as two mixins (Choices, Conflicts), whose
docstrings state what each reads and fills; the enumerator (sedge.enumerate) reads the built
model and the options, segments and jogs."""
from sedge.route.geometry import HORIZONTAL, WIRE_ROLES, Geometry, Routed, Shape, near_rail_vias, spacing, tag
from sedge.route.options import Jog, Segment, gate_contact, gate_stub
from sedge.route.solve import EXTRA_SITES, ROUTE_LIMIT, STAGES, Frame, Mirror, Router, least_sites, route
from sedge.route.strips import (Option, Piece, Terminal, diffusion, diffusion_regions, end_region, finger_span, free_tracks,
                                gate_lines, pack, placement_terms, shared_region, strip_blocks, strip_metal, strip_options,
                                strip_rows, tracks_past, vertical)

__all__ = ["EXTRA_SITES", "HORIZONTAL", "ROUTE_LIMIT", "STAGES", "WIRE_ROLES", "Frame", "Geometry", "Mirror", "Jog", "Option", "Piece", "Routed",
           "Router", "Segment", "Shape", "Terminal", "diffusion", "diffusion_regions", "end_region", "finger_span",
           "free_tracks", "gate_contact", "gate_lines", "gate_stub", "least_sites", "near_rail_vias", "pack",
           "placement_terms", "route", "shared_region", "spacing", "strip_blocks", "strip_metal", "strip_options",
           "strip_rows", "tag", "tracks_past", "vertical"]
