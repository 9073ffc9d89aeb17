# pg_glitch abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_glitch
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 32.265 BY 17.86 ;
    PIN din 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.845 7.275 28.51 7.575 ; 
        END 
    END din 
    PIN d0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 11.64 6.675 16.95 6.975 ; 
        END 
    END d0 
    PIN d1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 20.625 9.675 25.935 9.975 ; 
        END 
    END d1 
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 6.675 7.885 6.975 ; 
        END 
    END x 
    PIN b0 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 26.445 7.875 32.265 8.175 ; 
        END 
    END b0 
    PIN b1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 26.445 10.275 32.265 10.575 ; 
        END 
    END b1 
    PIN pulse 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 8.475 9.075 14.295 9.375 ; 
        END 
    END pulse 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 16.66 31.48 17.86 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 1 0 31.48 1.2 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.05 1.85 30.82 2.11 ; 
            RECT 1.05 2.11 1.31 5.015 ; 
            RECT 1.05 5.015 30.82 5.275 ; 
            RECT 1.45 11.585 31.22 11.845 ; 
            RECT 1.45 11.845 1.71 15.54 ; 
            RECT 1.45 15.54 31.22 15.8 ; 
            RECT 1.585 2.78 1.795 3.16 ; 
            RECT 1.61 2.78 1.77 3.79 ; 
            RECT 1.865 1.95 2.025 2.575 ; 
            RECT 1.985 14.49 2.195 14.87 ; 
            RECT 2.01 13.61 2.17 14.87 ; 
            RECT 2.095 2.78 2.305 3.16 ; 
            RECT 2.12 2.78 2.28 3.79 ; 
            RECT 2.265 15.075 2.425 15.7 ; 
            RECT 2.41 4.57 3.01 4.78 ; 
            RECT 2.495 14.49 2.705 14.87 ; 
            RECT 2.52 13.61 2.68 14.87 ; 
            RECT 2.605 3.37 2.815 3.75 ; 
            RECT 2.63 3.33 2.79 3.79 ; 
            RECT 2.81 12.87 3.41 13.08 ; 
            RECT 3.005 13.9 3.215 14.28 ; 
            RECT 3.03 13.61 3.19 14.57 ; 
            RECT 3.115 3.96 3.325 4.34 ; 
            RECT 3.14 3.33 3.3 4.34 ; 
            RECT 3.395 1.95 3.555 2.575 ; 
            RECT 3.515 13.31 3.725 13.69 ; 
            RECT 3.54 13.31 3.7 14.57 ; 
            RECT 3.625 3.96 3.835 4.34 ; 
            RECT 3.65 3.33 3.81 4.34 ; 
            RECT 3.795 15.075 3.955 15.7 ; 
            RECT 4.025 13.31 4.235 13.69 ; 
            RECT 4.05 13.31 4.21 14.57 ; 
            RECT 4.75 2.955 4.96 3.335 ; 
            RECT 4.775 2.955 4.935 3.935 ; 
            RECT 5.03 1.95 5.19 2.575 ; 
            RECT 5.15 14.315 5.36 14.695 ; 
            RECT 5.175 12.715 5.335 14.695 ; 
            RECT 5.26 2.955 5.47 3.335 ; 
            RECT 5.285 2.955 5.445 3.935 ; 
            RECT 5.405 4.36 5.835 4.57 ; 
            RECT 5.43 15.075 5.59 15.7 ; 
            RECT 5.66 14.315 5.87 14.695 ; 
            RECT 5.685 12.715 5.845 14.695 ; 
            RECT 5.77 3.575 5.98 3.955 ; 
            RECT 5.795 2.975 5.955 3.955 ; 
            RECT 5.805 12.08 6.235 12.29 ; 
            RECT 6.05 1.95 6.21 2.575 ; 
            RECT 6.17 12.695 6.38 13.075 ; 
            RECT 6.195 12.695 6.355 14.675 ; 
            RECT 6.28 3.575 6.49 3.955 ; 
            RECT 6.305 2.975 6.465 3.955 ; 
            RECT 6.45 15.075 6.61 15.7 ; 
            RECT 6.68 12.695 6.89 13.075 ; 
            RECT 6.705 12.695 6.865 14.675 ; 
            RECT 7.405 2.955 7.615 3.335 ; 
            RECT 7.43 2.955 7.59 3.935 ; 
            RECT 7.685 1.95 7.845 2.575 ; 
            RECT 7.805 14.315 8.015 14.695 ; 
            RECT 7.83 12.715 7.99 14.695 ; 
            RECT 7.915 2.955 8.125 3.335 ; 
            RECT 7.94 2.955 8.1 3.935 ; 
            RECT 8.06 4.36 8.49 4.57 ; 
            RECT 8.085 15.075 8.245 15.7 ; 
            RECT 8.315 14.315 8.525 14.695 ; 
            RECT 8.34 12.715 8.5 14.695 ; 
            RECT 8.425 3.575 8.635 3.955 ; 
            RECT 8.45 2.975 8.61 3.955 ; 
            RECT 8.46 12.08 8.89 12.29 ; 
            RECT 8.705 1.95 8.865 2.575 ; 
            RECT 8.825 12.695 9.035 13.075 ; 
            RECT 8.85 12.695 9.01 14.675 ; 
            RECT 8.935 3.575 9.145 3.955 ; 
            RECT 8.96 2.975 9.12 3.955 ; 
            RECT 9.105 15.075 9.265 15.7 ; 
            RECT 9.335 12.695 9.545 13.075 ; 
            RECT 9.36 12.695 9.52 14.675 ; 
            RECT 10.06 2.955 10.27 3.335 ; 
            RECT 10.085 2.955 10.245 3.935 ; 
            RECT 10.34 1.95 10.5 2.575 ; 
            RECT 10.46 14.315 10.67 14.695 ; 
            RECT 10.485 12.715 10.645 14.695 ; 
            RECT 10.57 2.955 10.78 3.335 ; 
            RECT 10.595 2.955 10.755 3.935 ; 
            RECT 10.715 2.34 11.145 2.55 ; 
            RECT 10.74 15.075 10.9 15.7 ; 
            RECT 10.97 14.315 11.18 14.695 ; 
            RECT 10.995 12.715 11.155 14.695 ; 
            RECT 11.08 3.575 11.29 3.955 ; 
            RECT 11.105 2.975 11.265 3.955 ; 
            RECT 11.115 15.1 11.545 15.31 ; 
            RECT 11.225 4.36 11.655 4.57 ; 
            RECT 11.48 13.505 11.69 13.885 ; 
            RECT 11.505 12.715 11.665 14.675 ; 
            RECT 11.59 2.955 11.8 3.335 ; 
            RECT 11.615 2.955 11.775 3.935 ; 
            RECT 11.625 12.08 12.055 12.29 ; 
            RECT 11.87 1.95 12.03 2.575 ; 
            RECT 11.99 12.695 12.2 13.075 ; 
            RECT 12.015 12.695 12.175 14.675 ; 
            RECT 12.1 2.955 12.31 3.335 ; 
            RECT 12.125 2.955 12.285 3.935 ; 
            RECT 12.27 15.075 12.43 15.7 ; 
            RECT 12.5 12.695 12.71 13.075 ; 
            RECT 12.525 12.695 12.685 14.675 ; 
            RECT 13.225 2.78 13.435 3.16 ; 
            RECT 13.25 2.78 13.41 3.495 ; 
            RECT 13.505 1.95 13.665 2.575 ; 
            RECT 13.625 14.49 13.835 14.87 ; 
            RECT 13.65 14.155 13.81 14.87 ; 
            RECT 13.735 2.78 13.945 3.16 ; 
            RECT 13.76 2.78 13.92 3.495 ; 
            RECT 13.88 3.98 14.31 4.19 ; 
            RECT 13.905 15.075 14.065 15.7 ; 
            RECT 14.135 14.49 14.345 14.87 ; 
            RECT 14.16 14.155 14.32 14.87 ; 
            RECT 14.245 3.37 14.455 3.75 ; 
            RECT 14.27 3.035 14.43 3.75 ; 
            RECT 14.28 13.46 14.71 13.67 ; 
            RECT 14.525 1.95 14.685 2.575 ; 
            RECT 14.645 13.9 14.855 14.28 ; 
            RECT 14.67 13.9 14.83 14.615 ; 
            RECT 14.755 3.37 14.965 3.75 ; 
            RECT 14.78 3.035 14.94 3.75 ; 
            RECT 14.925 15.075 15.085 15.7 ; 
            RECT 15.155 13.9 15.365 14.28 ; 
            RECT 15.18 13.9 15.34 14.615 ; 
            RECT 15.88 2.78 16.09 3.16 ; 
            RECT 15.905 2.78 16.065 3.79 ; 
            RECT 16.16 1.95 16.32 2.575 ; 
            RECT 16.28 14.49 16.49 14.87 ; 
            RECT 16.305 13.86 16.465 14.87 ; 
            RECT 16.39 2.78 16.6 3.16 ; 
            RECT 16.415 2.78 16.575 3.79 ; 
            RECT 16.535 2.34 16.965 2.55 ; 
            RECT 16.56 15.075 16.72 15.7 ; 
            RECT 16.79 14.49 17 14.87 ; 
            RECT 16.815 13.86 16.975 14.87 ; 
            RECT 16.9 3.37 17.11 3.75 ; 
            RECT 16.925 3.33 17.085 3.79 ; 
            RECT 16.935 15.1 17.365 15.31 ; 
            RECT 17.045 4.57 17.475 4.78 ; 
            RECT 17.3 13.9 17.51 14.28 ; 
            RECT 17.325 13.86 17.485 14.32 ; 
            RECT 17.41 3.96 17.62 4.34 ; 
            RECT 17.435 3.33 17.595 4.34 ; 
            RECT 17.445 12.87 17.875 13.08 ; 
            RECT 17.69 1.95 17.85 2.575 ; 
            RECT 17.81 13.31 18.02 13.69 ; 
            RECT 17.835 13.31 17.995 14.32 ; 
            RECT 17.92 3.96 18.13 4.34 ; 
            RECT 17.945 3.33 18.105 4.34 ; 
            RECT 18.09 15.075 18.25 15.7 ; 
            RECT 18.32 13.31 18.53 13.69 ; 
            RECT 18.345 13.31 18.505 14.32 ; 
            RECT 19.045 2.78 19.255 3.16 ; 
            RECT 19.07 2.78 19.23 3.79 ; 
            RECT 19.325 1.95 19.485 2.575 ; 
            RECT 19.445 14.49 19.655 14.87 ; 
            RECT 19.47 13.86 19.63 14.87 ; 
            RECT 19.555 2.78 19.765 3.16 ; 
            RECT 19.58 2.78 19.74 3.79 ; 
            RECT 19.7 4.57 20.13 4.78 ; 
            RECT 19.725 15.075 19.885 15.7 ; 
            RECT 19.955 14.49 20.165 14.87 ; 
            RECT 19.98 13.86 20.14 14.87 ; 
            RECT 20.065 3.37 20.275 3.75 ; 
            RECT 20.09 3.33 20.25 3.79 ; 
            RECT 20.1 12.87 20.53 13.08 ; 
            RECT 20.21 2.34 20.64 2.55 ; 
            RECT 20.465 13.9 20.675 14.28 ; 
            RECT 20.49 13.86 20.65 14.32 ; 
            RECT 20.575 3.96 20.785 4.34 ; 
            RECT 20.6 3.33 20.76 4.34 ; 
            RECT 20.61 15.1 21.04 15.31 ; 
            RECT 20.855 1.95 21.015 2.575 ; 
            RECT 20.975 13.31 21.185 13.69 ; 
            RECT 21 13.31 21.16 14.32 ; 
            RECT 21.085 3.96 21.295 4.34 ; 
            RECT 21.11 3.33 21.27 4.34 ; 
            RECT 21.255 15.075 21.415 15.7 ; 
            RECT 21.485 13.31 21.695 13.69 ; 
            RECT 21.51 13.31 21.67 14.32 ; 
            RECT 22.21 2.78 22.42 3.16 ; 
            RECT 22.235 2.78 22.395 3.495 ; 
            RECT 22.49 1.95 22.65 2.575 ; 
            RECT 22.61 14.49 22.82 14.87 ; 
            RECT 22.635 14.155 22.795 14.87 ; 
            RECT 22.72 2.78 22.93 3.16 ; 
            RECT 22.745 2.78 22.905 3.495 ; 
            RECT 22.865 3.98 23.295 4.19 ; 
            RECT 22.89 15.075 23.05 15.7 ; 
            RECT 23.12 14.49 23.33 14.87 ; 
            RECT 23.145 14.155 23.305 14.87 ; 
            RECT 23.23 3.37 23.44 3.75 ; 
            RECT 23.255 3.035 23.415 3.75 ; 
            RECT 23.265 13.46 23.695 13.67 ; 
            RECT 23.51 1.95 23.67 2.575 ; 
            RECT 23.63 13.9 23.84 14.28 ; 
            RECT 23.655 13.9 23.815 14.615 ; 
            RECT 23.74 3.37 23.95 3.75 ; 
            RECT 23.765 3.035 23.925 3.75 ; 
            RECT 23.91 15.075 24.07 15.7 ; 
            RECT 24.14 13.9 24.35 14.28 ; 
            RECT 24.165 13.9 24.325 14.615 ; 
            RECT 24.865 2.78 25.075 3.16 ; 
            RECT 24.89 2.78 25.05 3.79 ; 
            RECT 25.145 1.95 25.305 2.575 ; 
            RECT 25.265 14.49 25.475 14.87 ; 
            RECT 25.29 13.86 25.45 14.87 ; 
            RECT 25.375 2.78 25.585 3.16 ; 
            RECT 25.4 2.78 25.56 3.79 ; 
            RECT 25.52 2.34 25.95 2.55 ; 
            RECT 25.545 15.075 25.705 15.7 ; 
            RECT 25.775 14.49 25.985 14.87 ; 
            RECT 25.8 13.86 25.96 14.87 ; 
            RECT 25.885 3.37 26.095 3.75 ; 
            RECT 25.91 3.33 26.07 3.79 ; 
            RECT 25.92 15.1 26.35 15.31 ; 
            RECT 26.03 4.57 26.46 4.78 ; 
            RECT 26.285 13.9 26.495 14.28 ; 
            RECT 26.31 13.86 26.47 14.32 ; 
            RECT 26.395 3.96 26.605 4.34 ; 
            RECT 26.42 3.33 26.58 4.34 ; 
            RECT 26.43 12.87 26.86 13.08 ; 
            RECT 26.675 1.95 26.835 2.575 ; 
            RECT 26.795 13.31 27.005 13.69 ; 
            RECT 26.82 13.31 26.98 14.32 ; 
            RECT 26.905 3.96 27.115 4.34 ; 
            RECT 26.93 3.33 27.09 4.34 ; 
            RECT 27.075 15.075 27.235 15.7 ; 
            RECT 27.305 13.31 27.515 13.69 ; 
            RECT 27.33 13.31 27.49 14.32 ; 
            RECT 28.03 2.78 28.24 3.16 ; 
            RECT 28.055 2.78 28.215 3.79 ; 
            RECT 28.31 1.95 28.47 2.575 ; 
            RECT 28.43 14.49 28.64 14.87 ; 
            RECT 28.455 13.86 28.615 14.87 ; 
            RECT 28.54 2.78 28.75 3.16 ; 
            RECT 28.565 2.78 28.725 3.79 ; 
            RECT 28.685 4.57 29.115 4.78 ; 
            RECT 28.71 15.075 28.87 15.7 ; 
            RECT 28.94 14.49 29.15 14.87 ; 
            RECT 28.965 13.86 29.125 14.87 ; 
            RECT 29.05 3.37 29.26 3.75 ; 
            RECT 29.075 3.33 29.235 3.79 ; 
            RECT 29.085 12.87 29.515 13.08 ; 
            RECT 29.195 2.34 29.625 2.55 ; 
            RECT 29.45 13.9 29.66 14.28 ; 
            RECT 29.475 13.86 29.635 14.32 ; 
            RECT 29.56 3.96 29.77 4.34 ; 
            RECT 29.585 3.33 29.745 4.34 ; 
            RECT 29.595 15.1 30.025 15.31 ; 
            RECT 29.84 1.95 30 2.575 ; 
            RECT 29.96 13.31 30.17 13.69 ; 
            RECT 29.985 13.31 30.145 14.32 ; 
            RECT 30.07 3.96 30.28 4.34 ; 
            RECT 30.095 3.33 30.255 4.34 ; 
            RECT 30.24 15.075 30.4 15.7 ; 
            RECT 30.47 13.31 30.68 13.69 ; 
            RECT 30.495 13.31 30.655 14.32 ; 
            RECT 30.56 2.11 30.82 5.015 ; 
            RECT 30.96 11.845 31.22 15.54 ; 
        LAYER Metal2 ;
            RECT 1.185 1.88 1.915 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 1.5 2.78 3.92 3.16 ; 
            RECT 1.5 3.37 3.92 3.75 ; 
            RECT 1.5 3.96 3.92 4.34 ; 
            RECT 1.585 15.57 2.315 15.77 ; 
            RECT 1.8 15.57 2.1 15.77 ; 
            RECT 1.9 13.31 4.32 13.69 ; 
            RECT 1.9 13.9 4.32 14.28 ; 
            RECT 1.9 14.49 4.32 14.87 ; 
            RECT 2.05 2.78 2.35 3.16 ; 
            RECT 2.05 13.31 2.35 13.69 ; 
            RECT 2.345 4.575 3.075 4.775 ; 
            RECT 2.56 3.37 2.86 3.75 ; 
            RECT 2.56 4.575 2.86 4.775 ; 
            RECT 2.745 12.875 3.475 13.075 ; 
            RECT 2.96 13.9 3.26 14.28 ; 
            RECT 3.095 12.875 3.395 13.075 ; 
            RECT 3.15 3.96 3.45 4.34 ; 
            RECT 3.75 14.49 4.05 14.87 ; 
            RECT 4.665 2.955 6.575 3.335 ; 
            RECT 4.665 3.575 6.575 3.955 ; 
            RECT 4.915 3.575 5.215 3.955 ; 
            RECT 5.065 12.695 6.975 13.075 ; 
            RECT 5.065 14.315 6.975 14.695 ; 
            RECT 5.255 4.365 5.985 4.565 ; 
            RECT 5.47 2.955 5.77 3.335 ; 
            RECT 5.47 4.365 5.77 4.565 ; 
            RECT 5.655 12.085 6.385 12.285 ; 
            RECT 5.87 14.315 6.17 14.695 ; 
            RECT 6.005 12.085 6.305 12.285 ; 
            RECT 6.515 12.695 6.815 13.075 ; 
            RECT 7.32 2.955 9.23 3.335 ; 
            RECT 7.32 3.575 9.23 3.955 ; 
            RECT 7.57 3.575 7.87 3.955 ; 
            RECT 7.72 12.695 9.63 13.075 ; 
            RECT 7.72 14.315 9.63 14.695 ; 
            RECT 7.91 4.365 8.64 4.565 ; 
            RECT 8.125 2.955 8.425 3.335 ; 
            RECT 8.125 4.365 8.425 4.565 ; 
            RECT 8.31 12.085 9.04 12.285 ; 
            RECT 8.525 14.315 8.825 14.695 ; 
            RECT 8.66 12.085 8.96 12.285 ; 
            RECT 9.17 12.695 9.47 13.075 ; 
            RECT 9.975 2.955 12.395 3.335 ; 
            RECT 9.975 3.575 12.395 3.955 ; 
            RECT 9.975 3.575 12.695 3.955 ; 
            RECT 10.065 15.105 11.695 15.305 ; 
            RECT 10.115 15.105 10.415 15.305 ; 
            RECT 10.375 12.695 12.795 13.075 ; 
            RECT 10.375 13.505 12.795 13.885 ; 
            RECT 10.375 14.315 12.795 14.695 ; 
            RECT 10.565 2.345 11.295 2.545 ; 
            RECT 10.78 2.345 11.08 2.545 ; 
            RECT 10.965 15.105 11.695 15.305 ; 
            RECT 11.075 4.365 11.805 4.565 ; 
            RECT 11.225 12.695 11.525 13.075 ; 
            RECT 11.29 4.365 11.59 4.565 ; 
            RECT 11.325 2.955 11.625 3.335 ; 
            RECT 11.435 14.315 11.735 14.695 ; 
            RECT 11.475 12.085 12.205 12.285 ; 
            RECT 11.825 12.085 12.125 12.285 ; 
            RECT 12.345 3.575 12.645 3.955 ; 
            RECT 13.13 3.985 14.46 4.185 ; 
            RECT 13.14 2.78 15.05 3.16 ; 
            RECT 13.14 3.37 15.05 3.75 ; 
            RECT 13.18 3.985 13.48 4.185 ; 
            RECT 13.24 13.9 15.45 14.28 ; 
            RECT 13.29 13.9 13.59 14.28 ; 
            RECT 13.54 13.9 15.45 14.28 ; 
            RECT 13.54 14.49 15.45 14.87 ; 
            RECT 13.73 3.985 14.46 4.185 ; 
            RECT 13.945 3.37 14.245 3.75 ; 
            RECT 14.13 13.465 14.86 13.665 ; 
            RECT 14.13 13.465 15.46 13.665 ; 
            RECT 14.49 2.78 14.79 3.16 ; 
            RECT 14.49 14.49 14.79 14.87 ; 
            RECT 15.11 13.465 15.41 13.665 ; 
            RECT 15.795 2.78 18.215 3.16 ; 
            RECT 15.795 3.37 18.215 3.75 ; 
            RECT 15.795 3.96 18.215 4.34 ; 
            RECT 15.845 3.96 16.145 4.34 ; 
            RECT 16.195 13.31 18.615 13.69 ; 
            RECT 16.195 13.9 18.615 14.28 ; 
            RECT 16.195 14.49 18.615 14.87 ; 
            RECT 16.385 2.345 17.115 2.545 ; 
            RECT 16.435 2.345 16.735 2.545 ; 
            RECT 16.785 15.105 17.515 15.305 ; 
            RECT 16.785 15.105 18.415 15.305 ; 
            RECT 16.895 4.575 17.625 4.775 ; 
            RECT 16.945 2.78 17.245 3.16 ; 
            RECT 16.945 13.31 17.245 13.69 ; 
            RECT 17.11 4.575 17.41 4.775 ; 
            RECT 17.255 14.49 17.555 14.87 ; 
            RECT 17.295 12.875 18.025 13.075 ; 
            RECT 17.51 12.875 17.81 13.075 ; 
            RECT 18.065 15.105 18.365 15.305 ; 
            RECT 18.35 4.575 20.28 4.775 ; 
            RECT 18.4 4.575 18.7 4.775 ; 
            RECT 18.96 2.78 21.38 3.16 ; 
            RECT 18.96 3.37 21.38 3.75 ; 
            RECT 18.96 3.96 21.38 4.34 ; 
            RECT 19.11 3.96 19.41 4.34 ; 
            RECT 19.36 13.31 21.78 13.69 ; 
            RECT 19.36 13.9 21.78 14.28 ; 
            RECT 19.36 14.49 21.78 14.87 ; 
            RECT 19.55 4.575 20.28 4.775 ; 
            RECT 19.71 2.78 20.01 3.16 ; 
            RECT 19.71 14.49 20.01 14.87 ; 
            RECT 19.95 12.875 20.68 13.075 ; 
            RECT 20.06 2.345 20.79 2.545 ; 
            RECT 20.275 2.345 20.575 2.545 ; 
            RECT 20.3 12.875 20.6 13.075 ; 
            RECT 20.46 15.105 21.19 15.305 ; 
            RECT 20.81 3.37 21.11 3.75 ; 
            RECT 20.81 15.105 21.11 15.305 ; 
            RECT 21.41 13.31 21.71 13.69 ; 
            RECT 21.41 13.9 21.71 14.28 ; 
            RECT 22.115 3.985 23.445 4.185 ; 
            RECT 22.125 2.78 24.035 3.16 ; 
            RECT 22.125 3.37 24.035 3.75 ; 
            RECT 22.165 3.985 22.465 4.185 ; 
            RECT 22.225 14.49 24.435 14.87 ; 
            RECT 22.275 14.49 22.575 14.87 ; 
            RECT 22.525 13.9 24.435 14.28 ; 
            RECT 22.525 14.49 24.435 14.87 ; 
            RECT 22.715 3.985 23.445 4.185 ; 
            RECT 22.93 2.78 23.23 3.16 ; 
            RECT 23.115 13.465 23.845 13.665 ; 
            RECT 23.115 13.465 24.445 13.665 ; 
            RECT 23.475 3.37 23.775 3.75 ; 
            RECT 23.475 13.9 23.775 14.28 ; 
            RECT 24.095 13.465 24.395 13.665 ; 
            RECT 24.78 2.78 27.2 3.16 ; 
            RECT 24.78 3.37 27.2 3.75 ; 
            RECT 24.78 3.96 27.2 4.34 ; 
            RECT 24.88 13.31 27.6 13.69 ; 
            RECT 24.93 13.31 25.23 13.69 ; 
            RECT 25.18 13.31 27.6 13.69 ; 
            RECT 25.18 13.9 27.6 14.28 ; 
            RECT 25.18 14.49 27.6 14.87 ; 
            RECT 25.37 2.345 26.1 2.545 ; 
            RECT 25.585 2.345 25.885 2.545 ; 
            RECT 25.77 15.105 26.5 15.305 ; 
            RECT 25.77 15.105 27.4 15.305 ; 
            RECT 25.88 4.575 26.61 4.775 ; 
            RECT 26.095 4.575 26.395 4.775 ; 
            RECT 26.13 2.78 26.43 3.16 ; 
            RECT 26.24 14.49 26.54 14.87 ; 
            RECT 26.28 12.875 27.01 13.075 ; 
            RECT 26.495 12.875 26.795 13.075 ; 
            RECT 26.63 3.96 26.93 4.34 ; 
            RECT 27.05 15.105 27.35 15.305 ; 
            RECT 27.945 2.78 30.365 3.16 ; 
            RECT 27.945 3.37 30.365 3.75 ; 
            RECT 27.945 3.96 30.365 4.34 ; 
            RECT 28.195 3.96 28.495 4.34 ; 
            RECT 28.345 13.31 30.765 13.69 ; 
            RECT 28.345 13.9 30.765 14.28 ; 
            RECT 28.345 14.49 30.765 14.87 ; 
            RECT 28.345 14.49 31.365 14.87 ; 
            RECT 28.535 4.575 29.265 4.775 ; 
            RECT 28.695 3.37 28.995 3.75 ; 
            RECT 28.75 4.575 29.05 4.775 ; 
            RECT 28.935 12.875 29.665 13.075 ; 
            RECT 28.935 12.875 30.265 13.075 ; 
            RECT 29.045 2.345 29.775 2.545 ; 
            RECT 29.26 2.345 29.56 2.545 ; 
            RECT 29.405 13.31 29.705 13.69 ; 
            RECT 29.405 13.9 29.705 14.28 ; 
            RECT 29.445 15.105 30.175 15.305 ; 
            RECT 29.445 15.105 30.775 15.305 ; 
            RECT 29.795 2.78 30.095 3.16 ; 
            RECT 29.915 12.875 30.215 13.075 ; 
            RECT 30.425 15.105 30.725 15.305 ; 
            RECT 31.015 14.49 31.315 14.87 ; 
        LAYER Metal3 ;
            RECT 1.4 0 1.7 1.2 ; 
            RECT 1.4 0 1.7 2.08 ; 
            RECT 1.4 1.88 1.7 2.08 ; 
            RECT 1.8 15.57 2.1 15.77 ; 
            RECT 1.8 15.57 2.1 17.86 ; 
            RECT 1.8 16.66 2.1 17.86 ; 
            RECT 2.05 2.78 2.35 3.16 ; 
            RECT 2.05 2.78 2.35 6.375 ; 
            RECT 2.05 6.075 2.35 6.375 ; 
            RECT 2.05 6.675 2.35 6.975 ; 
            RECT 2.05 6.675 2.35 13.69 ; 
            RECT 2.05 13.31 2.35 13.69 ; 
            RECT 2.56 0 2.86 1.2 ; 
            RECT 2.56 0 2.86 3.75 ; 
            RECT 2.56 3.37 2.86 3.75 ; 
            RECT 2.56 4.575 2.86 4.775 ; 
            RECT 2.56 4.575 2.86 7.575 ; 
            RECT 2.56 7.275 2.86 7.575 ; 
            RECT 2.96 13.9 3.26 14.28 ; 
            RECT 2.96 13.9 3.26 17.86 ; 
            RECT 2.96 16.66 3.26 17.86 ; 
            RECT 3.095 7.275 3.395 7.575 ; 
            RECT 3.095 7.275 3.395 13.075 ; 
            RECT 3.095 12.875 3.395 13.075 ; 
            RECT 3.15 3.96 3.45 4.34 ; 
            RECT 3.15 3.96 3.45 6.975 ; 
            RECT 3.15 6.675 3.45 6.975 ; 
            RECT 3.75 6.075 4.05 6.375 ; 
            RECT 3.75 6.075 4.05 14.87 ; 
            RECT 3.75 14.49 4.05 14.87 ; 
            RECT 4.915 3.575 5.215 3.955 ; 
            RECT 4.915 3.575 5.215 8.175 ; 
            RECT 4.915 7.875 5.215 8.175 ; 
            RECT 5.47 0 5.77 1.2 ; 
            RECT 5.47 0 5.77 3.335 ; 
            RECT 5.47 2.955 5.77 3.335 ; 
            RECT 5.47 4.365 5.77 4.565 ; 
            RECT 5.47 4.365 5.77 6.975 ; 
            RECT 5.47 6.675 5.77 6.975 ; 
            RECT 5.87 14.315 6.17 14.695 ; 
            RECT 5.87 14.315 6.17 17.86 ; 
            RECT 5.87 16.66 6.17 17.86 ; 
            RECT 6.005 6.675 6.305 6.975 ; 
            RECT 6.005 6.675 6.305 12.285 ; 
            RECT 6.005 12.085 6.305 12.285 ; 
            RECT 6.515 7.875 6.815 8.175 ; 
            RECT 6.515 7.875 6.815 13.075 ; 
            RECT 6.515 12.695 6.815 13.075 ; 
            RECT 7.57 3.575 7.87 3.955 ; 
            RECT 7.57 3.575 7.87 8.775 ; 
            RECT 7.57 8.475 7.87 8.775 ; 
            RECT 8.125 0 8.425 1.2 ; 
            RECT 8.125 0 8.425 3.335 ; 
            RECT 8.125 2.955 8.425 3.335 ; 
            RECT 8.125 4.365 8.425 4.565 ; 
            RECT 8.125 4.365 8.425 8.175 ; 
            RECT 8.125 7.875 8.425 8.175 ; 
            RECT 8.525 14.315 8.825 14.695 ; 
            RECT 8.525 14.315 8.825 17.86 ; 
            RECT 8.525 16.66 8.825 17.86 ; 
            RECT 8.66 7.875 8.96 8.175 ; 
            RECT 8.66 7.875 8.96 12.285 ; 
            RECT 8.66 12.085 8.96 12.285 ; 
            RECT 9.17 8.475 9.47 8.775 ; 
            RECT 9.17 8.475 9.47 13.075 ; 
            RECT 9.17 12.695 9.47 13.075 ; 
            RECT 10.115 7.275 10.415 7.575 ; 
            RECT 10.115 7.275 10.415 15.305 ; 
            RECT 10.115 15.105 10.415 15.305 ; 
            RECT 10.78 2.345 11.08 2.545 ; 
            RECT 10.78 2.345 11.08 7.575 ; 
            RECT 10.78 7.275 11.08 7.575 ; 
            RECT 11.225 9.075 11.525 9.375 ; 
            RECT 11.225 9.075 11.525 13.075 ; 
            RECT 11.225 12.695 11.525 13.075 ; 
            RECT 11.29 4.365 11.59 4.565 ; 
            RECT 11.29 4.365 11.59 8.775 ; 
            RECT 11.29 8.475 11.59 8.775 ; 
            RECT 11.325 0 11.625 1.2 ; 
            RECT 11.325 0 11.625 3.335 ; 
            RECT 11.325 2.955 11.625 3.335 ; 
            RECT 11.435 14.315 11.735 14.695 ; 
            RECT 11.435 14.315 11.735 17.86 ; 
            RECT 11.435 16.66 11.735 17.86 ; 
            RECT 11.825 8.475 12.125 8.775 ; 
            RECT 11.825 8.475 12.125 12.285 ; 
            RECT 11.825 12.085 12.125 12.285 ; 
            RECT 12.345 3.575 12.645 3.955 ; 
            RECT 12.345 3.575 12.645 9.375 ; 
            RECT 12.345 9.075 12.645 9.375 ; 
            RECT 13.18 3.985 13.48 4.185 ; 
            RECT 13.18 3.985 13.48 7.575 ; 
            RECT 13.18 7.275 13.48 7.575 ; 
            RECT 13.29 7.875 13.59 8.175 ; 
            RECT 13.29 7.875 13.59 14.28 ; 
            RECT 13.29 13.9 13.59 14.28 ; 
            RECT 13.945 3.37 14.245 3.75 ; 
            RECT 13.945 3.37 14.245 8.175 ; 
            RECT 13.945 7.875 14.245 8.175 ; 
            RECT 14.49 2.78 14.79 3.16 ; 
            RECT 14.49 2.78 14.79 6.975 ; 
            RECT 14.49 6.675 14.79 6.975 ; 
            RECT 14.49 6.675 14.79 14.87 ; 
            RECT 14.49 14.49 14.79 14.87 ; 
            RECT 15.11 6.075 15.41 6.375 ; 
            RECT 15.11 6.075 15.41 13.665 ; 
            RECT 15.11 13.465 15.41 13.665 ; 
            RECT 15.845 3.96 16.145 4.34 ; 
            RECT 15.845 3.96 16.145 8.175 ; 
            RECT 15.845 7.875 16.145 8.175 ; 
            RECT 16.435 2.345 16.735 2.545 ; 
            RECT 16.435 2.345 16.735 8.775 ; 
            RECT 16.435 8.475 16.735 8.775 ; 
            RECT 16.945 0 17.245 1.2 ; 
            RECT 16.945 0 17.245 3.16 ; 
            RECT 16.945 2.78 17.245 3.16 ; 
            RECT 16.945 7.875 17.245 8.175 ; 
            RECT 16.945 7.875 17.245 13.69 ; 
            RECT 16.945 13.31 17.245 13.69 ; 
            RECT 17.11 4.575 17.41 4.775 ; 
            RECT 17.11 4.575 17.41 6.375 ; 
            RECT 17.11 6.075 17.41 6.375 ; 
            RECT 17.255 14.49 17.555 14.87 ; 
            RECT 17.255 14.49 17.555 17.86 ; 
            RECT 17.255 16.66 17.555 17.86 ; 
            RECT 17.51 7.275 17.81 7.575 ; 
            RECT 17.51 7.275 17.81 13.075 ; 
            RECT 17.51 12.875 17.81 13.075 ; 
            RECT 18.065 8.475 18.365 8.775 ; 
            RECT 18.065 8.475 18.365 15.305 ; 
            RECT 18.065 15.105 18.365 15.305 ; 
            RECT 18.4 4.575 18.7 4.775 ; 
            RECT 18.4 4.575 18.7 8.175 ; 
            RECT 18.4 7.875 18.7 8.175 ; 
            RECT 19.11 3.96 19.41 4.34 ; 
            RECT 19.11 3.96 19.41 9.375 ; 
            RECT 19.11 9.075 19.41 9.375 ; 
            RECT 19.71 2.78 20.01 3.16 ; 
            RECT 19.71 2.78 20.01 8.775 ; 
            RECT 19.71 8.475 20.01 8.775 ; 
            RECT 19.71 8.475 20.01 14.87 ; 
            RECT 19.71 14.49 20.01 14.87 ; 
            RECT 20.275 2.345 20.575 2.545 ; 
            RECT 20.275 2.345 20.575 6.975 ; 
            RECT 20.275 6.675 20.575 6.975 ; 
            RECT 20.3 7.875 20.6 8.175 ; 
            RECT 20.3 7.875 20.6 13.075 ; 
            RECT 20.3 12.875 20.6 13.075 ; 
            RECT 20.81 0 21.11 1.2 ; 
            RECT 20.81 0 21.11 3.75 ; 
            RECT 20.81 3.37 21.11 3.75 ; 
            RECT 20.81 6.675 21.11 6.975 ; 
            RECT 20.81 6.675 21.11 15.305 ; 
            RECT 20.81 15.105 21.11 15.305 ; 
            RECT 21.41 9.075 21.71 9.375 ; 
            RECT 21.41 9.075 21.71 13.69 ; 
            RECT 21.41 13.31 21.71 13.69 ; 
            RECT 21.41 13.9 21.71 14.28 ; 
            RECT 21.41 13.9 21.71 17.86 ; 
            RECT 21.41 16.66 21.71 17.86 ; 
            RECT 22.165 3.985 22.465 4.185 ; 
            RECT 22.165 3.985 22.465 7.575 ; 
            RECT 22.165 7.275 22.465 7.575 ; 
            RECT 22.275 9.675 22.575 9.975 ; 
            RECT 22.275 9.675 22.575 14.87 ; 
            RECT 22.275 14.49 22.575 14.87 ; 
            RECT 22.93 2.78 23.23 3.16 ; 
            RECT 22.93 2.78 23.23 9.975 ; 
            RECT 22.93 9.675 23.23 9.975 ; 
            RECT 23.475 3.37 23.775 3.75 ; 
            RECT 23.475 3.37 23.775 6.975 ; 
            RECT 23.475 6.675 23.775 6.975 ; 
            RECT 23.475 6.675 23.775 14.28 ; 
            RECT 23.475 13.9 23.775 14.28 ; 
            RECT 24.095 6.075 24.395 6.375 ; 
            RECT 24.095 6.075 24.395 13.665 ; 
            RECT 24.095 13.465 24.395 13.665 ; 
            RECT 24.93 6.675 25.23 6.975 ; 
            RECT 24.93 6.675 25.23 13.69 ; 
            RECT 24.93 13.31 25.23 13.69 ; 
            RECT 25.585 2.345 25.885 2.545 ; 
            RECT 25.585 2.345 25.885 9.375 ; 
            RECT 25.585 9.075 25.885 9.375 ; 
            RECT 26.095 4.575 26.395 4.775 ; 
            RECT 26.095 4.575 26.395 6.375 ; 
            RECT 26.095 6.075 26.395 6.375 ; 
            RECT 26.13 0 26.43 1.2 ; 
            RECT 26.13 0 26.43 3.16 ; 
            RECT 26.13 2.78 26.43 3.16 ; 
            RECT 26.24 14.49 26.54 14.87 ; 
            RECT 26.24 14.49 26.54 17.86 ; 
            RECT 26.24 16.66 26.54 17.86 ; 
            RECT 26.495 7.275 26.795 7.575 ; 
            RECT 26.495 7.275 26.795 13.075 ; 
            RECT 26.495 12.875 26.795 13.075 ; 
            RECT 26.63 3.96 26.93 4.34 ; 
            RECT 26.63 3.96 26.93 6.975 ; 
            RECT 26.63 6.675 26.93 6.975 ; 
            RECT 27.05 9.075 27.35 9.375 ; 
            RECT 27.05 9.075 27.35 15.305 ; 
            RECT 27.05 15.105 27.35 15.305 ; 
            RECT 28.195 3.96 28.495 4.34 ; 
            RECT 28.195 3.96 28.495 10.575 ; 
            RECT 28.195 10.275 28.495 10.575 ; 
            RECT 28.695 0 28.995 1.2 ; 
            RECT 28.695 0 28.995 3.75 ; 
            RECT 28.695 3.37 28.995 3.75 ; 
            RECT 28.75 4.575 29.05 4.775 ; 
            RECT 28.75 4.575 29.05 8.775 ; 
            RECT 28.75 8.475 29.05 8.775 ; 
            RECT 29.26 2.345 29.56 2.545 ; 
            RECT 29.26 2.345 29.56 9.375 ; 
            RECT 29.26 9.075 29.56 9.375 ; 
            RECT 29.405 10.275 29.705 10.575 ; 
            RECT 29.405 10.275 29.705 13.69 ; 
            RECT 29.405 13.31 29.705 13.69 ; 
            RECT 29.405 13.9 29.705 14.28 ; 
            RECT 29.405 13.9 29.705 17.86 ; 
            RECT 29.405 16.66 29.705 17.86 ; 
            RECT 29.795 2.78 30.095 3.16 ; 
            RECT 29.795 2.78 30.095 8.175 ; 
            RECT 29.795 7.875 30.095 8.175 ; 
            RECT 29.915 8.475 30.215 8.775 ; 
            RECT 29.915 8.475 30.215 13.075 ; 
            RECT 29.915 12.875 30.215 13.075 ; 
            RECT 30.425 9.075 30.725 9.375 ; 
            RECT 30.425 9.075 30.725 15.305 ; 
            RECT 30.425 15.105 30.725 15.305 ; 
            RECT 31.015 7.875 31.315 8.175 ; 
            RECT 31.015 7.875 31.315 14.87 ; 
            RECT 31.015 14.49 31.315 14.87 ; 
        LAYER Metal4 ;
            RECT 0 6.075 28.11 6.375 ; 
            RECT 1.4 0 1.7 1.2 ; 
            RECT 1.8 16.66 2.1 17.86 ; 
            RECT 2.05 6.075 2.35 6.375 ; 
            RECT 2.05 6.675 2.35 6.975 ; 
            RECT 2.56 0 2.86 1.2 ; 
            RECT 2.56 7.275 2.86 7.575 ; 
            RECT 2.96 16.66 3.26 17.86 ; 
            RECT 3.095 7.275 3.395 7.575 ; 
            RECT 3.15 6.675 3.45 6.975 ; 
            RECT 3.165 7.875 10.54 8.175 ; 
            RECT 3.75 6.075 4.05 6.375 ; 
            RECT 4.915 7.875 5.215 8.175 ; 
            RECT 5.47 0 5.77 1.2 ; 
            RECT 5.47 6.675 5.77 6.975 ; 
            RECT 5.82 8.475 13.705 8.775 ; 
            RECT 5.87 16.66 6.17 17.86 ; 
            RECT 6.005 6.675 6.305 6.975 ; 
            RECT 6.515 7.875 6.815 8.175 ; 
            RECT 7.57 8.475 7.87 8.775 ; 
            RECT 8.125 0 8.425 1.2 ; 
            RECT 8.125 7.875 8.425 8.175 ; 
            RECT 8.525 16.66 8.825 17.86 ; 
            RECT 8.66 7.875 8.96 8.175 ; 
            RECT 9.17 8.475 9.47 8.775 ; 
            RECT 10.115 7.275 10.415 7.575 ; 
            RECT 10.78 7.275 11.08 7.575 ; 
            RECT 11.225 9.075 11.525 9.375 ; 
            RECT 11.29 8.475 11.59 8.775 ; 
            RECT 11.325 0 11.625 1.2 ; 
            RECT 11.435 16.66 11.735 17.86 ; 
            RECT 11.64 7.875 22.18 8.175 ; 
            RECT 11.825 8.475 12.125 8.775 ; 
            RECT 12.345 9.075 12.645 9.375 ; 
            RECT 13.18 7.275 13.48 7.575 ; 
            RECT 13.29 7.875 13.59 8.175 ; 
            RECT 13.945 7.875 14.245 8.175 ; 
            RECT 14.49 6.675 14.79 6.975 ; 
            RECT 14.885 8.475 31.165 8.775 ; 
            RECT 15.11 6.075 15.41 6.375 ; 
            RECT 15.845 7.875 16.145 8.175 ; 
            RECT 16.435 8.475 16.735 8.775 ; 
            RECT 16.945 0 17.245 1.2 ; 
            RECT 16.945 7.875 17.245 8.175 ; 
            RECT 17.11 6.075 17.41 6.375 ; 
            RECT 17.255 16.66 17.555 17.86 ; 
            RECT 17.46 9.075 31.675 9.375 ; 
            RECT 17.51 7.275 17.81 7.575 ; 
            RECT 18.065 8.475 18.365 8.775 ; 
            RECT 18.4 7.875 18.7 8.175 ; 
            RECT 18.56 6.675 29.1 6.975 ; 
            RECT 19.11 9.075 19.41 9.375 ; 
            RECT 19.71 8.475 20.01 8.775 ; 
            RECT 20.275 6.675 20.575 6.975 ; 
            RECT 20.3 7.875 20.6 8.175 ; 
            RECT 20.81 0 21.11 1.2 ; 
            RECT 20.81 6.675 21.11 6.975 ; 
            RECT 21.41 9.075 21.71 9.375 ; 
            RECT 21.41 16.66 21.71 17.86 ; 
            RECT 22.165 7.275 22.465 7.575 ; 
            RECT 22.275 9.675 22.575 9.975 ; 
            RECT 22.93 9.675 23.23 9.975 ; 
            RECT 23.475 6.675 23.775 6.975 ; 
            RECT 24.095 6.075 24.395 6.375 ; 
            RECT 24.93 6.675 25.23 6.975 ; 
            RECT 25.585 9.075 25.885 9.375 ; 
            RECT 26.095 6.075 26.395 6.375 ; 
            RECT 26.13 0 26.43 1.2 ; 
            RECT 26.24 16.66 26.54 17.86 ; 
            RECT 26.495 7.275 26.795 7.575 ; 
            RECT 26.63 6.675 26.93 6.975 ; 
            RECT 27.05 9.075 27.35 9.375 ; 
            RECT 28.195 10.275 28.495 10.575 ; 
            RECT 28.695 0 28.995 1.2 ; 
            RECT 28.75 8.475 29.05 8.775 ; 
            RECT 29.26 9.075 29.56 9.375 ; 
            RECT 29.405 10.275 29.705 10.575 ; 
            RECT 29.405 16.66 29.705 17.86 ; 
            RECT 29.795 7.875 30.095 8.175 ; 
            RECT 29.915 8.475 30.215 8.775 ; 
            RECT 30.425 9.075 30.725 9.375 ; 
            RECT 31.015 7.875 31.315 8.175 ; 
    END 
END pg_glitch 
END LIBRARY 

