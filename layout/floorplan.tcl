# slice pitch, from make review-pitch (doc/review/review-pitch.txt)
# The slice's outermost wells reach both of its edges, 25.62 um apart, so nwell.2a (1.27 um) holds
# from 26.89 um; 26.9 um keeps the pitch on a 0.1 um step.
set slice_pitch 26.9
