# Common-mode figure failed where the damping was strongest

The common-mode bench's fit stopped as soon as the envelope fell below 1 % of its first value, and it needed three windows. At ff_cold and ff_hot, code 15, the envelope fell below that floor in the second 0.25 ns window, so the bench reported no figure and the row failed although the common mode was the best damped of all. The fit now keeps the first window below the floor as its last point and needs two windows.
