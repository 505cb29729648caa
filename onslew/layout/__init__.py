"""layout"""


