# pg_ring abstract without its VERSION line, on which OpenROAD warns
MACRO pg_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 88.89 BY 90.235 ;
    PIN start 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 45.745 34.57 46.045 89.52 ; 
        END 
    END start 
    PIN vctrl 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 40.045 15.94 40.345 70.83 ; 
        END 
    END vctrl 
    PIN mon 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 40.745 30.95 41.545 61.46 ; 
        END 
    END mon 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 2.9 4.255 5.9 59.69 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 6.3 7.655 9.3 64.705 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 9.75 25.73 39.595 25.99 ; 
            RECT 9.75 25.99 10.01 29.685 ; 
            RECT 9.75 29.685 39.595 29.945 ; 
            RECT 10.285 26.855 10.495 28.815 ; 
            RECT 11.5 25.83 11.66 26.455 ; 
            RECT 11.58 10.47 39.385 10.73 ; 
            RECT 11.58 10.73 11.84 16.425 ; 
            RECT 11.58 16.425 39.385 16.685 ; 
            RECT 11.58 18.205 39.385 18.465 ; 
            RECT 11.58 18.465 11.84 24.16 ; 
            RECT 11.58 24.16 39.385 24.42 ; 
            RECT 12.115 11.595 12.325 15.555 ; 
            RECT 12.115 19.33 12.325 23.29 ; 
            RECT 12.395 10.57 12.555 11.195 ; 
            RECT 12.395 18.305 12.555 18.93 ; 
            RECT 12.625 11.595 12.835 15.555 ; 
            RECT 12.625 19.33 12.835 23.29 ; 
            RECT 12.665 26.855 12.875 28.815 ; 
            RECT 12.94 15.98 38.02 16.19 ; 
            RECT 12.94 23.715 38.02 23.925 ; 
            RECT 12.98 29.24 36.36 29.45 ; 
            RECT 13.135 11.595 13.345 15.555 ; 
            RECT 13.135 19.33 13.345 23.29 ; 
            RECT 13.645 11.595 13.855 15.555 ; 
            RECT 13.645 19.33 13.855 23.29 ; 
            RECT 14.155 11.595 14.365 15.555 ; 
            RECT 14.155 19.33 14.365 23.29 ; 
            RECT 14.665 11.595 14.875 15.555 ; 
            RECT 14.665 19.33 14.875 23.29 ; 
            RECT 15.045 26.855 15.255 28.815 ; 
            RECT 15.175 11.595 15.385 15.555 ; 
            RECT 15.175 19.33 15.385 23.29 ; 
            RECT 15.685 11.595 15.895 15.555 ; 
            RECT 15.685 19.33 15.895 23.29 ; 
            RECT 16.195 11.595 16.405 15.555 ; 
            RECT 16.195 19.33 16.405 23.29 ; 
            RECT 16.705 11.595 16.915 15.555 ; 
            RECT 16.705 19.33 16.915 23.29 ; 
            RECT 17.215 11.595 17.425 15.555 ; 
            RECT 17.215 19.33 17.425 23.29 ; 
            RECT 17.425 26.855 17.635 28.815 ; 
            RECT 17.725 11.595 17.935 15.555 ; 
            RECT 17.725 19.33 17.935 23.29 ; 
            RECT 18.235 11.595 18.445 15.555 ; 
            RECT 18.235 19.33 18.445 23.29 ; 
            RECT 18.745 11.595 18.955 15.555 ; 
            RECT 18.745 19.33 18.955 23.29 ; 
            RECT 19.255 11.595 19.465 15.555 ; 
            RECT 19.255 19.33 19.465 23.29 ; 
            RECT 19.765 11.595 19.975 15.555 ; 
            RECT 19.765 19.33 19.975 23.29 ; 
            RECT 19.805 26.855 20.015 28.815 ; 
            RECT 20.275 11.595 20.485 15.555 ; 
            RECT 20.275 19.33 20.485 23.29 ; 
            RECT 20.785 11.595 20.995 15.555 ; 
            RECT 20.785 19.33 20.995 23.29 ; 
            RECT 21.295 11.595 21.505 15.555 ; 
            RECT 21.295 19.33 21.505 23.29 ; 
            RECT 21.805 11.595 22.015 15.555 ; 
            RECT 21.805 19.33 22.015 23.29 ; 
            RECT 21.99 48.155 39.595 48.415 ; 
            RECT 21.99 48.415 22.25 52.11 ; 
            RECT 21.99 52.11 39.595 52.37 ; 
            RECT 22.185 26.855 22.395 28.815 ; 
            RECT 22.315 11.595 22.525 15.555 ; 
            RECT 22.315 19.33 22.525 23.29 ; 
            RECT 22.525 49.28 22.735 51.24 ; 
            RECT 22.805 48.255 22.965 48.88 ; 
            RECT 22.825 11.595 23.035 15.555 ; 
            RECT 22.825 19.33 23.035 23.29 ; 
            RECT 23.035 49.28 23.245 51.24 ; 
            RECT 23.335 11.595 23.545 15.555 ; 
            RECT 23.335 19.33 23.545 23.29 ; 
            RECT 23.35 51.665 38.23 51.875 ; 
            RECT 23.545 49.28 23.755 51.24 ; 
            RECT 23.845 11.595 24.055 15.555 ; 
            RECT 23.845 19.33 24.055 23.29 ; 
            RECT 24.055 49.28 24.265 51.24 ; 
            RECT 24.355 11.595 24.565 15.555 ; 
            RECT 24.355 19.33 24.565 23.29 ; 
            RECT 24.565 26.855 24.775 28.815 ; 
            RECT 24.565 49.28 24.775 51.24 ; 
            RECT 24.865 11.595 25.075 15.555 ; 
            RECT 24.865 19.33 25.075 23.29 ; 
            RECT 25.075 49.28 25.285 51.24 ; 
            RECT 25.375 11.595 25.585 15.555 ; 
            RECT 25.375 19.33 25.585 23.29 ; 
            RECT 25.585 49.28 25.795 51.24 ; 
            RECT 25.885 11.595 26.095 15.555 ; 
            RECT 25.885 19.33 26.095 23.29 ; 
            RECT 26.095 49.28 26.305 51.24 ; 
            RECT 26.395 11.595 26.605 15.555 ; 
            RECT 26.395 19.33 26.605 23.29 ; 
            RECT 26.605 49.28 26.815 51.24 ; 
            RECT 26.905 11.595 27.115 15.555 ; 
            RECT 26.905 19.33 27.115 23.29 ; 
            RECT 26.945 26.855 27.155 28.815 ; 
            RECT 27.115 49.28 27.325 51.24 ; 
            RECT 27.415 11.595 27.625 15.555 ; 
            RECT 27.415 19.33 27.625 23.29 ; 
            RECT 27.625 49.28 27.835 51.24 ; 
            RECT 27.925 11.595 28.135 15.555 ; 
            RECT 27.925 19.33 28.135 23.29 ; 
            RECT 27.94 48.645 32.62 48.855 ; 
            RECT 28.135 49.28 28.345 51.24 ; 
            RECT 28.435 11.595 28.645 15.555 ; 
            RECT 28.435 19.33 28.645 23.29 ; 
            RECT 28.645 49.28 28.855 51.24 ; 
            RECT 28.945 11.595 29.155 15.555 ; 
            RECT 28.945 19.33 29.155 23.29 ; 
            RECT 29.155 49.28 29.365 51.24 ; 
            RECT 29.325 26.855 29.535 28.815 ; 
            RECT 29.455 11.595 29.665 15.555 ; 
            RECT 29.455 19.33 29.665 23.29 ; 
            RECT 29.665 49.28 29.875 51.24 ; 
            RECT 29.94 37.315 39.385 37.575 ; 
            RECT 29.94 37.575 30.2 41.27 ; 
            RECT 29.94 41.27 39.385 41.53 ; 
            RECT 29.94 53.68 39.385 53.94 ; 
            RECT 29.94 53.94 30.2 57.635 ; 
            RECT 29.94 57.635 39.385 57.895 ; 
            RECT 29.965 11.595 30.175 15.555 ; 
            RECT 29.965 19.33 30.175 23.29 ; 
            RECT 30.175 49.28 30.385 51.24 ; 
            RECT 30.475 11.595 30.685 15.555 ; 
            RECT 30.475 19.33 30.685 23.29 ; 
            RECT 30.475 38.44 30.685 40.4 ; 
            RECT 30.475 54.805 30.685 56.765 ; 
            RECT 30.685 49.28 30.895 51.24 ; 
            RECT 30.755 37.415 30.915 38.04 ; 
            RECT 30.755 53.78 30.915 54.405 ; 
            RECT 30.985 11.595 31.195 15.555 ; 
            RECT 30.985 19.33 31.195 23.29 ; 
            RECT 30.985 38.44 31.195 40.4 ; 
            RECT 30.985 54.805 31.195 56.765 ; 
            RECT 31.195 49.28 31.405 51.24 ; 
            RECT 31.3 40.825 38.02 41.035 ; 
            RECT 31.3 57.19 38.02 57.4 ; 
            RECT 31.495 11.595 31.705 15.555 ; 
            RECT 31.495 19.33 31.705 23.29 ; 
            RECT 31.495 38.44 31.705 40.4 ; 
            RECT 31.495 54.805 31.705 56.765 ; 
            RECT 31.705 26.855 31.915 28.815 ; 
            RECT 31.705 49.28 31.915 51.24 ; 
            RECT 32.005 11.595 32.215 15.555 ; 
            RECT 32.005 19.33 32.215 23.29 ; 
            RECT 32.005 38.44 32.215 40.4 ; 
            RECT 32.005 54.805 32.215 56.765 ; 
            RECT 32.19 42.84 39.595 43.1 ; 
            RECT 32.19 43.1 32.45 46.795 ; 
            RECT 32.19 46.795 39.595 47.055 ; 
            RECT 32.215 49.28 32.425 51.24 ; 
            RECT 32.515 11.595 32.725 15.555 ; 
            RECT 32.515 19.33 32.725 23.29 ; 
            RECT 32.515 38.44 32.725 40.4 ; 
            RECT 32.515 54.805 32.725 56.765 ; 
            RECT 32.725 43.965 32.935 45.925 ; 
            RECT 32.725 49.28 32.935 51.24 ; 
            RECT 33.005 42.94 33.165 43.565 ; 
            RECT 33.025 11.595 33.235 15.555 ; 
            RECT 33.025 19.33 33.235 23.29 ; 
            RECT 33.025 38.44 33.235 40.4 ; 
            RECT 33.025 54.805 33.235 56.765 ; 
            RECT 33.235 43.965 33.445 45.925 ; 
            RECT 33.235 49.28 33.445 51.24 ; 
            RECT 33.535 11.595 33.745 15.555 ; 
            RECT 33.535 19.33 33.745 23.29 ; 
            RECT 33.535 38.44 33.745 40.4 ; 
            RECT 33.535 54.805 33.745 56.765 ; 
            RECT 33.55 46.35 38.23 46.56 ; 
            RECT 33.745 43.965 33.955 45.925 ; 
            RECT 33.745 49.28 33.955 51.24 ; 
            RECT 34.045 11.595 34.255 15.555 ; 
            RECT 34.045 19.33 34.255 23.29 ; 
            RECT 34.045 38.44 34.255 40.4 ; 
            RECT 34.045 54.805 34.255 56.765 ; 
            RECT 34.085 26.855 34.295 28.815 ; 
            RECT 34.255 43.965 34.465 45.925 ; 
            RECT 34.255 49.28 34.465 51.24 ; 
            RECT 34.555 11.595 34.765 15.555 ; 
            RECT 34.555 19.33 34.765 23.29 ; 
            RECT 34.555 38.44 34.765 40.4 ; 
            RECT 34.555 54.805 34.765 56.765 ; 
            RECT 34.745 31.535 39.595 31.795 ; 
            RECT 34.745 31.795 35.005 35.745 ; 
            RECT 34.745 35.745 39.595 36.005 ; 
            RECT 34.745 64.43 39.595 64.69 ; 
            RECT 34.745 64.69 35.005 68.64 ; 
            RECT 34.745 68.64 39.595 68.9 ; 
            RECT 34.765 43.965 34.975 45.925 ; 
            RECT 34.765 49.28 34.975 51.24 ; 
            RECT 35.005 33.61 35.83 33.93 ; 
            RECT 35.005 66.505 35.83 66.825 ; 
            RECT 35.065 11.595 35.275 15.555 ; 
            RECT 35.065 19.33 35.275 23.29 ; 
            RECT 35.065 38.44 35.275 40.4 ; 
            RECT 35.065 54.805 35.275 56.765 ; 
            RECT 35.275 43.965 35.485 45.925 ; 
            RECT 35.275 49.28 35.485 51.24 ; 
            RECT 35.575 11.595 35.785 15.555 ; 
            RECT 35.575 19.33 35.785 23.29 ; 
            RECT 35.575 38.44 35.785 40.4 ; 
            RECT 35.575 54.805 35.785 56.765 ; 
            RECT 35.67 32.34 35.97 32.64 ; 
            RECT 35.67 32.34 35.97 35.2 ; 
            RECT 35.67 34.9 35.97 35.2 ; 
            RECT 35.67 65.235 35.97 65.535 ; 
            RECT 35.67 65.235 35.97 68.095 ; 
            RECT 35.67 67.795 35.97 68.095 ; 
            RECT 35.785 43.965 35.995 45.925 ; 
            RECT 35.785 49.28 35.995 51.24 ; 
            RECT 36.06 59.415 39.385 59.675 ; 
            RECT 36.06 59.675 36.32 62.37 ; 
            RECT 36.06 62.37 39.385 62.63 ; 
            RECT 36.085 11.595 36.295 15.555 ; 
            RECT 36.085 19.33 36.295 23.29 ; 
            RECT 36.085 38.44 36.295 40.4 ; 
            RECT 36.085 54.805 36.295 56.765 ; 
            RECT 36.295 43.965 36.505 45.925 ; 
            RECT 36.295 49.28 36.505 51.24 ; 
            RECT 36.465 26.855 36.675 28.815 ; 
            RECT 36.57 32.34 36.87 32.64 ; 
            RECT 36.57 34.9 36.87 35.2 ; 
            RECT 36.57 34.9 37.77 35.2 ; 
            RECT 36.57 65.235 36.87 65.535 ; 
            RECT 36.57 67.795 36.87 68.095 ; 
            RECT 36.57 67.795 37.77 68.095 ; 
            RECT 36.595 11.595 36.805 15.555 ; 
            RECT 36.595 19.33 36.805 23.29 ; 
            RECT 36.595 38.44 36.805 40.4 ; 
            RECT 36.595 54.805 36.805 56.765 ; 
            RECT 36.595 60.535 36.805 61.505 ; 
            RECT 36.805 43.965 37.015 45.925 ; 
            RECT 36.805 49.28 37.015 51.24 ; 
            RECT 36.875 59.515 37.035 60.14 ; 
            RECT 37.105 11.595 37.315 15.555 ; 
            RECT 37.105 19.33 37.315 23.29 ; 
            RECT 37.105 38.44 37.315 40.4 ; 
            RECT 37.105 54.805 37.315 56.765 ; 
            RECT 37.105 60.535 37.315 61.505 ; 
            RECT 37.315 43.965 37.525 45.925 ; 
            RECT 37.315 49.28 37.525 51.24 ; 
            RECT 37.42 61.925 38.02 62.135 ; 
            RECT 37.47 32.34 37.77 32.64 ; 
            RECT 37.47 34.9 37.77 35.2 ; 
            RECT 37.47 65.235 37.77 65.535 ; 
            RECT 37.47 67.795 37.77 68.095 ; 
            RECT 37.615 11.595 37.825 15.555 ; 
            RECT 37.615 19.33 37.825 23.29 ; 
            RECT 37.615 38.44 37.825 40.4 ; 
            RECT 37.615 54.805 37.825 56.765 ; 
            RECT 37.615 60.535 37.825 61.505 ; 
            RECT 37.68 25.83 37.84 26.455 ; 
            RECT 37.825 43.965 38.035 45.925 ; 
            RECT 37.825 49.28 38.035 51.24 ; 
            RECT 38.125 11.595 38.335 15.555 ; 
            RECT 38.125 19.33 38.335 23.29 ; 
            RECT 38.125 38.44 38.335 40.4 ; 
            RECT 38.125 54.805 38.335 56.765 ; 
            RECT 38.125 60.535 38.335 61.505 ; 
            RECT 38.335 43.965 38.545 45.925 ; 
            RECT 38.335 49.28 38.545 51.24 ; 
            RECT 38.37 32.34 38.67 32.64 ; 
            RECT 38.37 32.34 38.67 35.2 ; 
            RECT 38.37 34.9 38.67 35.2 ; 
            RECT 38.37 65.235 38.67 65.535 ; 
            RECT 38.37 65.235 38.67 68.095 ; 
            RECT 38.37 67.795 38.67 68.095 ; 
            RECT 38.405 10.57 38.565 11.195 ; 
            RECT 38.405 18.305 38.565 18.93 ; 
            RECT 38.405 37.415 38.565 38.04 ; 
            RECT 38.405 53.78 38.565 54.405 ; 
            RECT 38.405 59.515 38.565 60.14 ; 
            RECT 38.51 33.61 39.335 33.93 ; 
            RECT 38.51 66.505 39.335 66.825 ; 
            RECT 38.615 42.94 38.775 43.565 ; 
            RECT 38.615 48.255 38.775 48.88 ; 
            RECT 38.635 11.595 38.845 15.555 ; 
            RECT 38.635 19.33 38.845 23.29 ; 
            RECT 38.635 38.44 38.845 40.4 ; 
            RECT 38.635 54.805 38.845 56.765 ; 
            RECT 38.635 60.535 38.845 61.505 ; 
            RECT 38.845 26.855 39.055 28.815 ; 
            RECT 38.845 43.965 39.055 45.925 ; 
            RECT 38.845 49.28 39.055 51.24 ; 
            RECT 39.125 10.73 39.385 16.425 ; 
            RECT 39.125 18.465 39.385 24.16 ; 
            RECT 39.125 37.575 39.385 41.27 ; 
            RECT 39.125 53.94 39.385 57.635 ; 
            RECT 39.125 59.675 39.385 62.37 ; 
            RECT 39.335 25.99 39.595 29.685 ; 
            RECT 39.335 31.795 39.595 35.745 ; 
            RECT 39.335 43.1 39.595 46.795 ; 
            RECT 39.335 48.415 39.595 52.11 ; 
            RECT 39.335 64.69 39.595 68.64 ; 
            RECT 49.295 17.995 79.14 18.255 ; 
            RECT 49.295 18.255 49.555 21.95 ; 
            RECT 49.295 21.95 79.14 22.21 ; 
            RECT 49.295 28.545 54.72 28.805 ; 
            RECT 49.295 28.805 49.555 31.12 ; 
            RECT 49.295 31.12 54.72 31.38 ; 
            RECT 49.295 32.48 52.62 32.74 ; 
            RECT 49.295 32.74 49.555 35.055 ; 
            RECT 49.295 35.055 52.62 35.315 ; 
            RECT 49.295 56.485 56.7 56.745 ; 
            RECT 49.295 56.745 49.555 60.44 ; 
            RECT 49.295 60.44 56.7 60.7 ; 
            RECT 49.295 62.29 54.145 62.55 ; 
            RECT 49.295 62.55 49.555 66.5 ; 
            RECT 49.295 66.5 54.145 66.76 ; 
            RECT 49.505 10.47 77.31 10.73 ; 
            RECT 49.505 10.73 49.765 16.425 ; 
            RECT 49.505 16.425 77.31 16.685 ; 
            RECT 49.505 23.52 52.83 23.78 ; 
            RECT 49.505 23.78 49.765 26.975 ; 
            RECT 49.505 26.975 52.83 27.235 ; 
            RECT 49.505 50.96 58.95 51.22 ; 
            RECT 49.505 51.22 49.765 54.915 ; 
            RECT 49.505 54.915 58.95 55.175 ; 
            RECT 49.505 68.07 52.83 68.33 ; 
            RECT 49.505 68.33 49.765 71.025 ; 
            RECT 49.505 71.025 52.83 71.285 ; 
            RECT 49.505 87.14 52.83 87.4 ; 
            RECT 49.505 87.4 49.765 89.715 ; 
            RECT 49.505 89.715 52.83 89.975 ; 
            RECT 49.555 64.365 50.38 64.685 ; 
            RECT 49.835 19.12 50.045 21.08 ; 
            RECT 49.835 29.475 50.045 30.445 ; 
            RECT 49.835 33.41 50.045 34.38 ; 
            RECT 49.835 57.61 50.045 59.57 ; 
            RECT 50.045 11.595 50.255 15.555 ; 
            RECT 50.045 24.645 50.255 26.105 ; 
            RECT 50.045 52.085 50.255 54.045 ; 
            RECT 50.045 69.19 50.255 70.16 ; 
            RECT 50.045 88.07 50.255 89.04 ; 
            RECT 50.115 32.58 50.275 33.205 ; 
            RECT 50.115 56.585 50.275 57.21 ; 
            RECT 50.22 63.095 50.52 63.395 ; 
            RECT 50.22 63.095 50.52 65.955 ; 
            RECT 50.22 65.655 50.52 65.955 ; 
            RECT 50.325 10.57 50.485 11.195 ; 
            RECT 50.325 23.62 50.485 24.245 ; 
            RECT 50.325 51.06 50.485 51.685 ; 
            RECT 50.325 68.17 50.485 68.795 ; 
            RECT 50.325 87.24 50.485 87.865 ; 
            RECT 50.345 33.41 50.555 34.38 ; 
            RECT 50.345 57.61 50.555 59.57 ; 
            RECT 50.55 28.645 50.71 29.27 ; 
            RECT 50.555 11.595 50.765 15.555 ; 
            RECT 50.555 24.645 50.765 26.105 ; 
            RECT 50.555 52.085 50.765 54.045 ; 
            RECT 50.555 69.19 50.765 70.16 ; 
            RECT 50.555 88.07 50.765 89.04 ; 
            RECT 50.66 34.61 51.26 34.82 ; 
            RECT 50.66 59.995 55.34 60.205 ; 
            RECT 50.855 33.41 51.065 34.38 ; 
            RECT 50.855 57.61 51.065 59.57 ; 
            RECT 50.87 15.98 75.95 16.19 ; 
            RECT 50.87 26.53 51.47 26.74 ; 
            RECT 50.87 54.47 57.59 54.68 ; 
            RECT 50.87 70.58 51.47 70.79 ; 
            RECT 50.87 89.27 51.47 89.48 ; 
            RECT 51.05 18.095 51.21 18.72 ; 
            RECT 51.065 11.595 51.275 15.555 ; 
            RECT 51.065 24.645 51.275 26.105 ; 
            RECT 51.065 52.085 51.275 54.045 ; 
            RECT 51.065 69.19 51.275 70.16 ; 
            RECT 51.065 88.07 51.275 89.04 ; 
            RECT 51.12 63.095 51.42 63.395 ; 
            RECT 51.12 65.655 51.42 65.955 ; 
            RECT 51.12 65.655 52.32 65.955 ; 
            RECT 51.215 29.475 51.425 30.445 ; 
            RECT 51.365 33.41 51.575 34.38 ; 
            RECT 51.365 57.61 51.575 59.57 ; 
            RECT 51.54 30.675 52.48 30.885 ; 
            RECT 51.575 11.595 51.785 15.555 ; 
            RECT 51.575 24.645 51.785 26.105 ; 
            RECT 51.575 52.085 51.785 54.045 ; 
            RECT 51.575 69.19 51.785 70.16 ; 
            RECT 51.575 88.07 51.785 89.04 ; 
            RECT 51.645 32.58 51.805 33.205 ; 
            RECT 51.855 23.62 52.015 24.245 ; 
            RECT 51.855 68.17 52.015 68.795 ; 
            RECT 51.855 87.24 52.015 87.865 ; 
            RECT 51.875 33.41 52.085 34.38 ; 
            RECT 51.875 57.61 52.085 59.57 ; 
            RECT 52.02 63.095 52.32 63.395 ; 
            RECT 52.02 65.655 52.32 65.955 ; 
            RECT 52.085 11.595 52.295 15.555 ; 
            RECT 52.085 24.645 52.295 26.105 ; 
            RECT 52.085 52.085 52.295 54.045 ; 
            RECT 52.085 69.19 52.295 70.16 ; 
            RECT 52.085 88.07 52.295 89.04 ; 
            RECT 52.215 19.12 52.425 21.08 ; 
            RECT 52.36 32.74 52.62 35.055 ; 
            RECT 52.385 57.61 52.595 59.57 ; 
            RECT 52.53 21.505 75.91 21.715 ; 
            RECT 52.57 23.78 52.83 26.975 ; 
            RECT 52.57 68.33 52.83 71.025 ; 
            RECT 52.57 87.4 52.83 89.715 ; 
            RECT 52.595 11.595 52.805 15.555 ; 
            RECT 52.595 29.475 52.805 30.445 ; 
            RECT 52.595 52.085 52.805 54.045 ; 
            RECT 52.895 57.61 53.105 59.57 ; 
            RECT 52.92 63.095 53.22 63.395 ; 
            RECT 52.92 63.095 53.22 65.955 ; 
            RECT 52.92 65.655 53.22 65.955 ; 
            RECT 53.06 64.365 53.885 64.685 ; 
            RECT 53.105 11.595 53.315 15.555 ; 
            RECT 53.105 52.085 53.315 54.045 ; 
            RECT 53.31 28.645 53.47 29.27 ; 
            RECT 53.405 57.61 53.615 59.57 ; 
            RECT 53.615 11.595 53.825 15.555 ; 
            RECT 53.615 52.085 53.825 54.045 ; 
            RECT 53.885 62.55 54.145 66.5 ; 
            RECT 53.915 57.61 54.125 59.57 ; 
            RECT 53.975 29.475 54.185 30.445 ; 
            RECT 54.125 11.595 54.335 15.555 ; 
            RECT 54.125 52.085 54.335 54.045 ; 
            RECT 54.425 57.61 54.635 59.57 ; 
            RECT 54.46 28.805 54.72 31.12 ; 
            RECT 54.595 19.12 54.805 21.08 ; 
            RECT 54.635 11.595 54.845 15.555 ; 
            RECT 54.635 52.085 54.845 54.045 ; 
            RECT 54.935 57.61 55.145 59.57 ; 
            RECT 55.145 11.595 55.355 15.555 ; 
            RECT 55.145 52.085 55.355 54.045 ; 
            RECT 55.445 57.61 55.655 59.57 ; 
            RECT 55.655 11.595 55.865 15.555 ; 
            RECT 55.655 52.085 55.865 54.045 ; 
            RECT 55.725 56.585 55.885 57.21 ; 
            RECT 55.955 57.61 56.165 59.57 ; 
            RECT 56.165 11.595 56.375 15.555 ; 
            RECT 56.165 52.085 56.375 54.045 ; 
            RECT 56.44 56.745 56.7 60.44 ; 
            RECT 56.675 11.595 56.885 15.555 ; 
            RECT 56.675 52.085 56.885 54.045 ; 
            RECT 56.975 19.12 57.185 21.08 ; 
            RECT 57.185 11.595 57.395 15.555 ; 
            RECT 57.185 52.085 57.395 54.045 ; 
            RECT 57.695 11.595 57.905 15.555 ; 
            RECT 57.695 52.085 57.905 54.045 ; 
            RECT 57.975 51.06 58.135 51.685 ; 
            RECT 58.205 11.595 58.415 15.555 ; 
            RECT 58.205 52.085 58.415 54.045 ; 
            RECT 58.69 51.22 58.95 54.915 ; 
            RECT 58.715 11.595 58.925 15.555 ; 
            RECT 59.225 11.595 59.435 15.555 ; 
            RECT 59.355 19.12 59.565 21.08 ; 
            RECT 59.735 11.595 59.945 15.555 ; 
            RECT 60.245 11.595 60.455 15.555 ; 
            RECT 60.755 11.595 60.965 15.555 ; 
            RECT 61.265 11.595 61.475 15.555 ; 
            RECT 61.735 19.12 61.945 21.08 ; 
            RECT 61.775 11.595 61.985 15.555 ; 
            RECT 62.285 11.595 62.495 15.555 ; 
            RECT 62.795 11.595 63.005 15.555 ; 
            RECT 63.305 11.595 63.515 15.555 ; 
            RECT 63.815 11.595 64.025 15.555 ; 
            RECT 64.115 19.12 64.325 21.08 ; 
            RECT 64.325 11.595 64.535 15.555 ; 
            RECT 64.835 11.595 65.045 15.555 ; 
            RECT 65.345 11.595 65.555 15.555 ; 
            RECT 65.855 11.595 66.065 15.555 ; 
            RECT 66.365 11.595 66.575 15.555 ; 
            RECT 66.495 19.12 66.705 21.08 ; 
            RECT 66.875 11.595 67.085 15.555 ; 
            RECT 67.385 11.595 67.595 15.555 ; 
            RECT 67.895 11.595 68.105 15.555 ; 
            RECT 68.405 11.595 68.615 15.555 ; 
            RECT 68.875 19.12 69.085 21.08 ; 
            RECT 68.915 11.595 69.125 15.555 ; 
            RECT 69.425 11.595 69.635 15.555 ; 
            RECT 69.935 11.595 70.145 15.555 ; 
            RECT 70.445 11.595 70.655 15.555 ; 
            RECT 70.955 11.595 71.165 15.555 ; 
            RECT 71.255 19.12 71.465 21.08 ; 
            RECT 71.465 11.595 71.675 15.555 ; 
            RECT 71.975 11.595 72.185 15.555 ; 
            RECT 72.485 11.595 72.695 15.555 ; 
            RECT 72.995 11.595 73.205 15.555 ; 
            RECT 73.505 11.595 73.715 15.555 ; 
            RECT 73.635 19.12 73.845 21.08 ; 
            RECT 74.015 11.595 74.225 15.555 ; 
            RECT 74.525 11.595 74.735 15.555 ; 
            RECT 75.035 11.595 75.245 15.555 ; 
            RECT 75.545 11.595 75.755 15.555 ; 
            RECT 76.015 19.12 76.225 21.08 ; 
            RECT 76.055 11.595 76.265 15.555 ; 
            RECT 76.335 10.57 76.495 11.195 ; 
            RECT 76.565 11.595 76.775 15.555 ; 
            RECT 77.05 10.73 77.31 16.425 ; 
            RECT 77.23 18.095 77.39 18.72 ; 
            RECT 78.395 19.12 78.605 21.08 ; 
            RECT 78.88 18.255 79.14 21.95 ; 
        LAYER Metal2 ;
            RECT 0 13.68 37.91 14.06 ; 
            RECT 0 21.415 37.91 21.795 ; 
            RECT 0 29.245 25.035 29.445 ; 
            RECT 0 55.3 38.93 55.68 ; 
            RECT 2.9 10.5 12.445 10.7 ; 
            RECT 2.9 13.09 38.93 13.47 ; 
            RECT 2.9 18.235 12.445 18.435 ; 
            RECT 2.9 20.825 38.93 21.205 ; 
            RECT 2.9 37.345 30.805 37.545 ; 
            RECT 2.9 38.935 38.93 39.315 ; 
            RECT 2.9 53.71 30.805 53.91 ; 
            RECT 2.9 59.445 36.925 59.645 ; 
            RECT 6.3 25.76 10.615 25.96 ; 
            RECT 6.3 27.645 39.14 28.025 ; 
            RECT 6.3 31.565 35.61 31.765 ; 
            RECT 6.3 42.87 33.055 43.07 ; 
            RECT 6.3 44.46 39.14 44.84 ; 
            RECT 6.3 48.185 22.855 48.385 ; 
            RECT 6.3 49.48 39.14 49.86 ; 
            RECT 6.3 64.46 35.61 64.66 ; 
            RECT 9.735 27.645 39.14 28.025 ; 
            RECT 9.885 25.76 10.615 25.96 ; 
            RECT 11.565 13.09 38.93 13.47 ; 
            RECT 11.565 20.825 38.93 21.205 ; 
            RECT 11.715 10.5 12.445 10.7 ; 
            RECT 11.715 18.235 12.445 18.435 ; 
            RECT 13.05 13.68 37.91 14.06 ; 
            RECT 13.05 21.415 37.91 21.795 ; 
            RECT 21.975 49.48 39.14 49.86 ; 
            RECT 22.125 48.185 22.855 48.385 ; 
            RECT 23.46 50.07 38.12 50.45 ; 
            RECT 23.46 50.07 44.145 50.45 ; 
            RECT 24.305 29.245 25.035 29.445 ; 
            RECT 25.115 15.985 25.845 16.185 ; 
            RECT 25.115 15.985 40.345 16.185 ; 
            RECT 25.115 23.72 25.845 23.92 ; 
            RECT 25.115 23.72 40.345 23.92 ; 
            RECT 28.05 50.66 32.51 51.04 ; 
            RECT 28.05 50.66 45.345 51.04 ; 
            RECT 29.915 48.65 30.645 48.85 ; 
            RECT 29.915 48.65 41.545 48.85 ; 
            RECT 29.925 38.935 38.93 39.315 ; 
            RECT 30.075 37.345 30.805 37.545 ; 
            RECT 30.075 53.71 30.805 53.91 ; 
            RECT 30.39 55.3 38.93 55.68 ; 
            RECT 30.425 51.67 31.155 51.87 ; 
            RECT 30.425 51.67 46.045 51.87 ; 
            RECT 31.41 39.525 37.91 39.905 ; 
            RECT 31.41 39.525 41.545 39.905 ; 
            RECT 31.41 55.89 37.91 56.27 ; 
            RECT 31.41 55.89 45.345 56.27 ; 
            RECT 32.175 44.46 39.14 44.84 ; 
            RECT 32.325 42.87 33.055 43.07 ; 
            RECT 33.66 45.05 38.12 45.43 ; 
            RECT 33.66 45.05 41.545 45.43 ; 
            RECT 34.295 40.83 35.025 41.03 ; 
            RECT 34.295 40.83 43.445 41.03 ; 
            RECT 34.295 57.195 35.025 57.395 ; 
            RECT 34.295 57.195 41.545 57.395 ; 
            RECT 34.88 31.565 35.61 31.765 ; 
            RECT 34.88 64.46 35.61 64.66 ; 
            RECT 35.525 46.355 36.255 46.555 ; 
            RECT 35.525 46.355 43.445 46.555 ; 
            RECT 36.195 59.445 36.925 59.645 ; 
            RECT 36.51 60.535 38.93 60.915 ; 
            RECT 36.51 60.535 46.745 60.915 ; 
            RECT 36.575 30.995 36.865 32.635 ; 
            RECT 36.575 30.995 41.545 31.195 ; 
            RECT 36.575 63.89 36.865 65.53 ; 
            RECT 36.575 63.89 45.345 64.09 ; 
            RECT 37.355 61.93 38.085 62.13 ; 
            RECT 37.355 61.93 40.345 62.13 ; 
            RECT 37.475 32.345 37.765 33.985 ; 
            RECT 37.475 33.785 42.245 33.985 ; 
            RECT 37.475 65.24 37.765 66.88 ; 
            RECT 37.475 66.68 46.745 66.88 ; 
            RECT 37.53 61.125 37.91 61.505 ; 
            RECT 37.53 61.125 41.545 61.505 ; 
            RECT 49.295 37.415 49.585 38.08 ; 
            RECT 49.295 73.595 49.585 74.26 ; 
            RECT 49.75 19.91 79.155 20.29 ; 
            RECT 49.75 19.91 82.59 20.29 ; 
            RECT 49.75 30.065 51.51 30.445 ; 
            RECT 49.75 30.065 88.89 30.445 ; 
            RECT 49.75 33.41 52.635 33.79 ; 
            RECT 49.75 33.41 82.59 33.79 ; 
            RECT 49.75 58.105 56.715 58.485 ; 
            RECT 49.75 58.105 82.59 58.485 ; 
            RECT 49.925 36.46 50.215 37.125 ; 
            RECT 49.925 72.64 50.215 73.305 ; 
            RECT 49.96 13.09 77.325 13.47 ; 
            RECT 49.96 13.09 85.99 13.47 ; 
            RECT 49.96 24.89 52.845 25.27 ; 
            RECT 49.96 24.89 85.99 25.27 ; 
            RECT 49.96 52.58 58.5 52.96 ; 
            RECT 49.96 52.58 88.89 52.96 ; 
            RECT 49.96 69.19 52.38 69.57 ; 
            RECT 49.96 88.07 52.845 88.45 ; 
            RECT 49.96 88.07 85.99 88.45 ; 
            RECT 50.595 34.615 51.325 34.815 ; 
            RECT 50.77 34 51.15 34.38 ; 
            RECT 50.77 58.695 55.23 59.075 ; 
            RECT 50.805 26.535 51.535 26.735 ; 
            RECT 50.805 26.535 82.59 26.735 ; 
            RECT 50.805 70.585 51.535 70.785 ; 
            RECT 50.805 89.275 51.535 89.475 ; 
            RECT 50.98 13.68 75.84 14.06 ; 
            RECT 50.98 13.68 88.89 14.06 ; 
            RECT 50.98 25.48 51.36 25.86 ; 
            RECT 50.98 25.48 88.89 25.86 ; 
            RECT 50.98 53.17 57.48 53.55 ; 
            RECT 50.98 69.78 51.36 70.16 ; 
            RECT 50.98 88.66 51.36 89.04 ; 
            RECT 51.125 63.1 51.415 64.74 ; 
            RECT 51.645 30.68 52.375 30.88 ; 
            RECT 51.755 32.51 52.485 32.71 ; 
            RECT 51.755 32.51 82.59 32.71 ; 
            RECT 51.965 23.55 52.695 23.75 ; 
            RECT 51.965 23.55 85.99 23.75 ; 
            RECT 51.965 68.1 52.695 68.3 ; 
            RECT 51.965 68.1 85.99 68.3 ; 
            RECT 51.965 87.17 52.695 87.37 ; 
            RECT 51.965 87.17 85.99 87.37 ; 
            RECT 52.025 61.75 52.315 63.39 ; 
            RECT 52.51 29.475 54.27 29.855 ; 
            RECT 52.635 60 53.365 60.2 ; 
            RECT 53.28 62.32 54.01 62.52 ; 
            RECT 53.28 62.32 82.59 62.52 ; 
            RECT 53.855 28.575 54.585 28.775 ; 
            RECT 53.855 28.575 82.59 28.775 ; 
            RECT 53.865 54.475 54.595 54.675 ; 
            RECT 55.835 56.515 56.565 56.715 ; 
            RECT 55.835 56.515 82.59 56.715 ; 
            RECT 58.085 50.99 58.815 51.19 ; 
            RECT 58.085 50.99 85.99 51.19 ; 
            RECT 63.045 15.985 63.775 16.185 ; 
            RECT 63.855 21.51 64.585 21.71 ; 
            RECT 63.855 21.51 88.89 21.71 ; 
            RECT 76.445 10.5 77.175 10.7 ; 
            RECT 76.445 10.5 85.99 10.7 ; 
            RECT 78.275 18.025 79.005 18.225 ; 
            RECT 78.275 18.025 82.59 18.225 ; 
        LAYER Metal3 ;
            RECT 0 1.105 2.5 55.635 ; 
            RECT 41.945 33.74 42.245 36.705 ; 
            RECT 42.645 37.37 43.445 61.995 ; 
            RECT 43.845 50.115 44.145 50.715 ; 
            RECT 44.545 50.705 45.345 88.995 ; 
            RECT 46.445 60.58 46.745 66.925 ; 
            RECT 47.145 29.52 47.445 34.335 ; 
            RECT 47.845 64.495 48.145 70.115 ; 
            RECT 48.545 69.235 48.845 72.885 ; 
            RECT 49.245 37.32 49.635 38.13 ; 
            RECT 49.245 73.5 49.635 74.31 ; 
            RECT 49.295 37.415 50.02 37.615 ; 
            RECT 49.295 38.37 54.43 38.57 ; 
            RECT 49.295 73.595 50.02 73.795 ; 
            RECT 49.295 74.55 54.43 74.75 ; 
            RECT 49.875 36.365 50.265 37.175 ; 
            RECT 49.875 72.545 50.265 73.355 ; 
            RECT 49.925 36.46 50.65 36.66 ; 
            RECT 49.925 38.78 55.25 38.98 ; 
            RECT 49.925 72.64 50.65 72.84 ; 
            RECT 49.925 74.96 55.25 75.16 ; 
            RECT 49.96 69.28 50.685 69.48 ; 
            RECT 50.595 34.615 51.32 34.815 ; 
            RECT 50.77 34.09 51.495 34.29 ; 
            RECT 50.77 58.785 51.495 58.985 ; 
            RECT 50.805 70.585 51.53 70.785 ; 
            RECT 50.805 89.275 51.53 89.475 ; 
            RECT 50.98 53.26 51.705 53.46 ; 
            RECT 50.98 69.87 51.705 70.07 ; 
            RECT 50.98 88.75 51.705 88.95 ; 
            RECT 51.125 64.54 51.85 64.74 ; 
            RECT 51.645 30.68 52.37 30.88 ; 
            RECT 52.025 61.75 52.75 61.95 ; 
            RECT 52.51 29.565 53.235 29.765 ; 
            RECT 52.635 60 53.36 60.2 ; 
            RECT 53.865 54.475 54.59 54.675 ; 
            RECT 63.045 15.985 63.77 16.185 ; 
            RECT 79.59 7.655 82.59 62.565 ; 
            RECT 82.99 4.255 85.99 88.405 ; 
            RECT 86.39 1.105 88.89 52.915 ; 
        LAYER Metal4 ;
            RECT 0 0 88.89 2.5 ; 
            RECT 2.9 2.9 85.99 5.9 ; 
            RECT 6.3 6.3 82.59 9.3 ; 
            RECT 40.045 15.985 63.335 16.185 ; 
            RECT 40.045 30.68 51.935 30.88 ; 
            RECT 40.045 70.585 51.095 70.785 ; 
            RECT 41.945 36.46 50.215 36.66 ; 
            RECT 42.645 37.415 49.585 37.615 ; 
            RECT 42.645 53.26 51.27 53.46 ; 
            RECT 42.645 58.785 51.06 58.985 ; 
            RECT 42.645 61.75 52.315 61.95 ; 
            RECT 44.545 54.475 54.155 54.675 ; 
            RECT 44.545 60 52.925 60.2 ; 
            RECT 44.545 73.595 49.585 73.795 ; 
            RECT 44.545 88.75 51.27 88.95 ; 
            RECT 45.745 34.615 50.885 34.815 ; 
            RECT 45.745 89.275 51.095 89.475 ; 
            RECT 47.145 29.565 52.8 29.765 ; 
            RECT 47.145 34.09 51.06 34.29 ; 
            RECT 47.845 64.54 51.415 64.74 ; 
            RECT 47.845 69.87 51.27 70.07 ; 
            RECT 48.545 69.28 50.25 69.48 ; 
            RECT 48.545 72.64 50.215 72.84 ; 
            RECT 49.34 37.415 49.54 38.615 ; 
            RECT 49.34 73.595 49.54 74.795 ; 
            RECT 49.97 36.46 50.17 39.025 ; 
            RECT 49.97 72.64 50.17 75.205 ; 
            RECT 54.185 38.325 54.385 40.34 ; 
            RECT 54.185 74.505 54.385 76.52 ; 
            RECT 55.005 38.735 55.205 39.645 ; 
            RECT 55.005 74.915 55.205 75.825 ; 
        LAYER Metal5 ;
            RECT 50.505 40.05 59.705 49.7 ; 
            RECT 50.505 76.23 59.705 85.88 ; 
            RECT 54.795 39.19 55.415 39.81 ; 
            RECT 54.795 75.37 55.415 75.99 ; 
        LAYER TopMetal1 ;
            RECT 51.045 41.04 59.165 49.16 ; 
            RECT 51.045 77.22 59.165 85.34 ; 
            RECT 54.285 38.87 55.925 41.1 ; 
            RECT 54.285 75.05 55.925 77.28 ; 
    END 
END pg_ring 
END LIBRARY 

